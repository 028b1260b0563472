.subckt gruvane_bias_core pbias nbias mirror vdd vss

* pmos mirror
* 160/0.5: about 0.27 uA/um at typical, the density of the preamplifier tails; the branches carry
* about 42 uA because pbias drives the gates of every tail in the array (7,370 um2), which
* must settle within the start-up time
xmp1 nbias mirror vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16

* nmos pair and resistor
* 40/0.5: about 1.1 uA/um at typical, the density of the track-and-hold sinks
* k = 4 in weak inversion keeps the loop gain near -8 dB
* four parallel 1/26 um units, so that the current scales exactly with the widths
xmn1 nbias nbias vss vss sg13_lv_nmos w=40u l=0.5u ng=4
xmn2 pbias nbias source vss sg13_lv_nmos w=160u l=0.5u ng=16
xr source vss vss rppd w=1u l=26u m=4

* start-up
* the long pmos holds kick high until nbias turns on the sense device, so the loop cannot
* rest at zero current, even in a dc operating point
xmsu kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u
xmss kick nbias vss vss sg13_lv_nmos w=4u l=0.5u
xmsk pbias kick vss vss sg13_lv_nmos w=1u l=0.5u

* decoupling
xcp pbias vdd cap_cmim w=26u l=26u
xcn nbias vss cap_cmim w=26u l=26u

.ends gruvane_bias_core

* the mirror gate is closed here and opened only by the loop gain testbench
.subckt gruvane_bias pbias nbias vdd vss
xcore pbias nbias pbias vdd vss gruvane_bias_core
.ends gruvane_bias
