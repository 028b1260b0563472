.subckt gruvane_comparator inp inn strobe q vdd vss

* strobe inverter
* 6/3: turns the 16 um tail on within about 50 ps at slow_cold
xmsip strobe_b strobe vdd vdd sg13_lv_pmos w=6u l=0.13u
xmsin strobe_b strobe vss vss sg13_lv_nmos w=3u l=0.13u

* tail and input pair
* 8/0.13 tail: at 0.25 V input common mode a tail switch leaves the pair at a large overdrive and
* a low gm/id, which refers the latch mismatch to the input almost unscaled; the narrower tail
* lowers the overdrive and still decides 1 mV at slow_cold in about 0.95 ns
* 16/0.25 pair: w l 4 um2, 1.6 mV sigma
* the pair's n-well is on vdd, which keeps the pair off during reset
xmtail tail strobe_b vdd vdd sg13_lv_pmos w=8u l=0.13u
xminp dn inp tail vdd sg13_lv_pmos w=16u l=0.25u
xminn dp inn tail vdd sg13_lv_pmos w=16u l=0.25u

* cross-coupled latch
* pmos n-wells on vdd: the body effect raises the voltage that dp and dn must reach before the latch
* takes over, so the pair integrates longer and the latch mismatch counts less at the input
* 2/0.25 nmos: lower threshold than at minimum length
xmlpp outp outn dp vdd sg13_lv_pmos w=3u l=0.13u
xmlpn outn outp dn vdd sg13_lv_pmos w=3u l=0.13u
xmlnp outp outn vss vss sg13_lv_nmos w=2u l=0.25u
xmlnn outn outp vss vss sg13_lv_nmos w=2u l=0.25u

* reset to vss
* 1/0.13: the falling pair drains couple into the array outputs, so the reset must be over before
* the equalisers open; 0.3 um took 0.5 ns at slow_cold and left the last decision on the outputs
xmrdp dp strobe_b vss vss sg13_lv_nmos w=1u l=0.13u
xmrdn dn strobe_b vss vss sg13_lv_nmos w=1u l=0.13u
xmrop outp strobe_b vss vss sg13_lv_nmos w=1u l=0.13u
xmron outn strobe_b vss vss sg13_lv_nmos w=1u l=0.13u

* output inverters
* equal loads on both latch nodes whatever the stored state
xmbpp setb outp vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmbpn setb outp vss vss sg13_lv_nmos w=0.6u l=0.13u
xmbnp resetb outn vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmbnn resetb outn vss vss sg13_lv_nmos w=0.6u l=0.13u

* nand sr latch
* setb and resetb are both high during reset, so the latch holds q until the next decision
xmsp1 q setb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmsp2 q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmsn1 q setb sa vss sg13_lv_nmos w=1.5u l=0.13u
xmsn2 sa qb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmrp1 qb resetb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmrp2 qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmrn1 qb resetb ra vss sg13_lv_nmos w=1.5u l=0.13u
xmrn2 ra q vss vss sg13_lv_nmos w=1.5u l=0.13u

.ends gruvane_comparator
