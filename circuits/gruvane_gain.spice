.subckt gruvane_gain inp inn outp outn pbias vdd vss

* tail
* 670/0.5: ten preamplifier tails in one, about 170 uA from pbias at typical; l = 0.5 um so that
* it tracks the bias mirror over corners
xt s pbias vdd vdd sg13_lv_pmos w=670u l=0.5u ng=40

* pair, well on its source
* 6/0.13: w l 0.8 um2; each um of width adds about 2.2 fF of gate and miller capacitance to a
* preamplifier output, whose own 24 fF and 17 kohm already set the first stage's settling
xa outn inp s s sg13_lv_pmos w=6u l=0.13u ng=2
xb outp inn s s sg13_lv_pmos w=6u l=0.13u ng=2

* loads
* 0.5/6.6: 3.5 kohm, 0.3 V at 85 uA, the comparators' input common mode
xrp outp vss vss rppd w=0.5u l=6.6u
xrn outn vss vss rppd w=0.5u l=6.6u

.ends gruvane_gain
