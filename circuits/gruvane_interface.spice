.subckt gruvane_interface inp inn refp refn shiftp shiftn outp outn pbias nbias vdd vss

* tails, as in the preamplifier
xta sa pbias vdd vdd sg13_lv_pmos w=67u l=0.5u ng=4
xtb sb pbias vdd vdd sg13_lv_pmos w=67u l=0.5u ng=4
xtc sc pbias vdd vdd sg13_lv_pmos w=67u l=0.5u ng=4
xtd sd pbias vdd vdd sg13_lv_pmos w=67u l=0.5u ng=4

* signal stage, the edge preamplifier's inputs
* 8.49/0.566: the preamplifier pair scaled by sqrt(2) in w and l, so that two stages give one
* preamplifier's offset at the same gm
xa1 outn inp sa sa sg13_lv_pmos w=8.49u l=0.566u
xa2 outp refp sa sa sg13_lv_pmos w=8.49u l=0.566u
xb1 outp inn sb sb sg13_lv_pmos w=8.49u l=0.566u
xb2 outn refn sb sb sg13_lv_pmos w=8.49u l=0.566u

* shift stage
* shiftp against refp and shiftn against refn move the crossing one preamplifier spacing outwards,
* as a dummy on an over-range tap would, with every gate on an in-range tap
xc1 outn shiftp sc sc sg13_lv_pmos w=8.49u l=0.566u
xc2 outp refp sc sc sg13_lv_pmos w=8.49u l=0.566u
xd1 outp shiftn sd sd sg13_lv_pmos w=8.49u l=0.566u
xd2 outn refn sd sd sg13_lv_pmos w=8.49u l=0.566u

* sinks for the shift stage current
* 21/1.6: w l 34 um2, because their mismatch lands on the outermost transitions; 23.3 um took
* about 2 uA more than the shift stage, so the outputs sat 30 mV below the preamplifiers' and the
* sinks reached triode at slow_cold, where their conductance bent transitions 2 to 4 by 0.14 LSB
xsp outp nbias vss vss sg13_lv_nmos w=21u l=1.6u ng=2
xsn outn nbias vss vss sg13_lv_nmos w=21u l=1.6u ng=2

* loads, as in the preamplifier
xrp outp vss vss rppd w=0.5u l=33.5u
xrn outn vss vss rppd w=0.5u l=33.5u

.ends gruvane_interface
