.subckt gruvane_interface inp inn refp refn shiftp shiftn outp outn pbias nbias vdd vss

* tails, as in the preamplifier
xta sa pbias vdd vdd sg13_lv_pmos w=50u l=0.5u ng=4
xtb sb pbias vdd vdd sg13_lv_pmos w=50u l=0.5u ng=4
xtc sc pbias vdd vdd sg13_lv_pmos w=50u l=0.5u ng=4
xtd sd pbias vdd vdd sg13_lv_pmos w=50u l=0.5u ng=4

* signal stage, the edge preamplifier's inputs
* 8.49/0.707: the preamplifier pair scaled by sqrt(2) in w and l, so that two stages give one
* preamplifier's offset at the same gm
xa1 outn inp sa sa sg13_lv_pmos w=8.49u l=0.707u
xa2 outp refp sa sa sg13_lv_pmos w=8.49u l=0.707u
xb1 outp inn sb sb sg13_lv_pmos w=8.49u l=0.707u
xb2 outn refn sb sb sg13_lv_pmos w=8.49u l=0.707u

* shift stage
* shiftp against refp and shiftn against refn move the crossing one preamplifier spacing outwards,
* as a dummy on an over-range tap would, with every gate on an in-range tap
xc1 outn shiftp sc sc sg13_lv_pmos w=8.49u l=0.707u
xc2 outp refp sc sc sg13_lv_pmos w=8.49u l=0.707u
xd1 outp shiftn sd sd sg13_lv_pmos w=8.49u l=0.707u
xd2 outn refn sd sd sg13_lv_pmos w=8.49u l=0.707u

* sinks for the shift stage current
* 17.5/1.6: w l 28 um2, about 13 uA from nbias at 0.3 V, because their mismatch lands on the
* outermost transitions
xsp outp nbias vss vss sg13_lv_nmos w=17.5u l=1.6u ng=2
xsn outn nbias vss vss sg13_lv_nmos w=17.5u l=1.6u ng=2

* loads, as in the preamplifier
xrp outp vss vss rppd w=1u l=90u
xrn outn vss vss rppd w=1u l=90u

.ends gruvane_interface
