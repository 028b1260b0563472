.subckt gruvane_comparator inp inn strobe q vdd vss

* strobe inverter
* 6/3: turns the 16 um tail on within about 50 ps at slow_cold
xmsip strobe_b strobe vdd vdd sg13_lv_pmos w=6u l=0.13u
xmsin strobe_b strobe vss vss sg13_lv_nmos w=3u l=0.13u

* tail and input pair
* 16/0.13 tail: the latch pmos and nmos thresholds take nearly all of 1.08 V at slow_cold, so the
* tail is sized for the smallest drop rather than for a current
* 16/0.25 pair: w l 4 um2, 1.6 mV sigma
* the pair's n-well is on vdd, which keeps the pair off during reset
xmtail tail strobe_b vdd vdd sg13_lv_pmos w=16u l=0.13u
xminp dn inp tail vdd sg13_lv_pmos w=16u l=0.25u
xminn dp inn tail vdd sg13_lv_pmos w=16u l=0.25u

* cross-coupled latch
* 3/0.13 pmos with the n-well on its source to drop the body effect at 1.08 V
* 2/0.25 nmos: lower threshold than at minimum length
xmlpp outp outn dp dp sg13_lv_pmos w=3u l=0.13u
xmlpn outn outp dn dn sg13_lv_pmos w=3u l=0.13u
xmlnp outp outn vss vss sg13_lv_nmos w=2u l=0.25u
xmlnn outn outp vss vss sg13_lv_nmos w=2u l=0.25u

* reset to vss
xmrdp dp strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrdn dn strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrop outp strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmron outn strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u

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
