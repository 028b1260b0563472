.subckt gruvane_preamp inp inn refp refn outp outn pbias vdd vss

* tails
* 67/0.5: w/l 134, 17 uA with about 0.1 V across it at slow_cold
xta sa pbias vdd vdd sg13_lv_pmos w=67u l=0.5u ng=4
xtb sb pbias vdd vdd sg13_lv_pmos w=67u l=0.5u ng=4

* pair a, input against refp, well on its source
* 6/0.4: w l 2.4 um2, the largest area the input capacitance leaves room for, at 8.7 uA
xa1 outn inp sa sa sg13_lv_pmos w=6u l=0.4u
xa2 outp refp sa sa sg13_lv_pmos w=6u l=0.4u

* pair b, input against refn, drains crossed
xb1 outp inn sb sb sg13_lv_pmos w=6u l=0.4u
xb2 outn refn sb sb sg13_lv_pmos w=6u l=0.4u

* loads
* 0.5/33.5: 17.3 kohm, 0.3 V at 17 uA; the narrow poly keeps its own area capacitance off the
* output node, whose time constant sets the array's settling
xrp outp vss vss rppd w=0.5u l=33.5u
xrn outn vss vss rppd w=0.5u l=33.5u

.ends gruvane_preamp
