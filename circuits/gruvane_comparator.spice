.subckt gruvane_comparator inp inn strobe q vdd vss

* strobe inverter
* the pmos tail and the nmos reset both take the inverted strobe
xmsip strobe_b strobe vdd vdd sg13_lv_pmos w=3u l=0.13u
xmsin strobe_b strobe vss vss sg13_lv_nmos w=1.5u l=0.13u

* tail and input pair
* 4/0.13 tail: holds the pair near moderate inversion, so it has gain before the latch fires
* 16/0.25 pair: w l 4 um2, 1.6 mV sigma
* the pair's n-well is on vdd, which keeps the pair off during reset and cuts the kickback
xmtail tail strobe_b vdd vdd sg13_lv_pmos w=4u l=0.13u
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

* output buffers
* the sr latch loads its inputs by state, so buffers keep that load off the latch nodes to avoid hysteresis
xmb1pp setb outp vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmb1pn setb outp vss vss sg13_lv_nmos w=0.6u l=0.13u
xmb1np resetb outn vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmb1nn resetb outn vss vss sg13_lv_nmos w=0.6u l=0.13u
xmb2pp set setb vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmb2pn set setb vss vss sg13_lv_nmos w=1.2u l=0.13u
xmb2np reset resetb vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmb2nn reset resetb vss vss sg13_lv_nmos w=1.2u l=0.13u

* nor sr latch
* set and reset are both low during reset, so the latch holds q until the next decision
xmsp1 sa qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmsp2 q reset sa vdd sg13_lv_pmos w=2u l=0.13u
xmsn1 q reset vss vss sg13_lv_nmos w=1u l=0.13u
xmsn2 q qb vss vss sg13_lv_nmos w=1u l=0.13u
xmrp1 ra q vdd vdd sg13_lv_pmos w=2u l=0.13u
xmrp2 qb set ra vdd sg13_lv_pmos w=2u l=0.13u
xmrn1 qb set vss vss sg13_lv_nmos w=1u l=0.13u
xmrn2 qb q vss vss sg13_lv_nmos w=1u l=0.13u

.ends gruvane_comparator
