.subckt gruvane_preamp inp inn refp refn outp outn pbias vdd vss

* tails
* 50/0.5: w/l 100, 13 uA with about 0.1 V across it at slow_cold
xta sa pbias vdd vdd sg13_lv_pmos w=50u l=0.5u ng=4
xtb sb pbias vdd vdd sg13_lv_pmos w=50u l=0.5u ng=4

* pair a, input against refp, well on its source
* 6/0.5: 1.1 uA/um at 6.5 uA keeps vgs within the slow_cold headroom, w l 3 um2 for offset
xa1 outn inp sa sa sg13_lv_pmos w=6u l=0.5u
xa2 outp refp sa sa sg13_lv_pmos w=6u l=0.5u

* pair b, input against refn, drains crossed
xb1 outp inn sb sb sg13_lv_pmos w=6u l=0.5u
xb2 outn refn sb sb sg13_lv_pmos w=6u l=0.5u

* loads
* 1/90: 23 kohm, 0.3 V at 13 uA
xrp outp vss vss rppd w=1u l=90u
xrn outn vss vss rppd w=1u l=90u

.ends gruvane_preamp
