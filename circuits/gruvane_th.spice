.subckt gruvane_th vinp vinn xp xn trk trk_b hld vdd vss nbias

* sink gate filter
* 20 kohm and 1 pF (20 ns) keep the steps that the sink sources make at every hold off nbias
xrf nbias nbf vss rppd w=0.5u l=38u
xcf nbf vss cap_cmim w=25.8u l=25.8u

* the sink switches open with trk, before hld pulls the follower gates down; the follower then
* carries the last of its current into the hold node and stops itself, which lifts both sides
* alike, where a sink still running after the pull-down drains a step that depends on the input

* reset pulse
* both hold nodes are pulled towards vss for the first 0.2 to 0.4 ns of each track, so that every
* sample settles from below through its follower, whatever the last sample left; a falling side
* slewed by its sink alone drags its follower gate down and has not settled when the hold starts
xd1p delay1 trk vdd vdd sg13_lv_pmos w=1u l=0.2u
xd1n delay1 trk vss vss sg13_lv_nmos w=0.5u l=0.2u
xd2p delay2 delay1 vdd vdd sg13_lv_pmos w=1u l=0.2u
xd2n delay2 delay1 vss vss sg13_lv_nmos w=0.5u l=0.2u
xd3p delay3 delay2 vdd vdd sg13_lv_pmos w=1u l=0.2u
xd3n delay3 delay2 vss vss sg13_lv_nmos w=0.5u l=0.2u
xd4p late delay3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xd4n late delay3 vss vss sg13_lv_nmos w=1u l=0.13u
xrn1 reset_n1 trk_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xrn2 reset late reset_n1 vdd sg13_lv_pmos w=16u l=0.13u ng=4
xrn3 reset trk_b vss vss sg13_lv_nmos w=2u l=0.13u
xrn4 reset late vss vss sg13_lv_nmos w=2u l=0.13u

* positive side
xtnp vinp trk gp vss sg13_lv_nmos w=8u l=0.13u ng=2
* n-well on the input: without body effect the pmos still conducts near 0.55 V at slow_cold
xtpp vinp trk_b gp vinp sg13_lv_pmos w=16u l=0.13u ng=4
xpdp gp hld vss vss sg13_lv_nmos w=3u l=0.13u
* 120/0.2: vgs about 0.38 V at 375 uA, held common mode 0.30 to 0.38 V over corners
xfp vdd gp xp vss sg13_lv_nmos w=120u l=0.2u ng=12
* 375/0.5: w/l 750 in weak inversion leaves 0.1 V across sink and switch at the lowest output
xskp xp nbf sp vss sg13_lv_nmos w=375u l=0.5u ng=30
* 30/0.13: 0.02 V at 375 uA
xssp sp trk vss vss sg13_lv_nmos w=30u l=0.13u ng=6
* 400 fF, bottom plate on vss; it dilutes what the array's outputs couple back during the hold
xchp xp vss cap_cmim w=16.33u l=16.33u
* 10/0.13: a wider reset fights the rising follower harder, draws a larger supply spike and
* leaves more memory at slow_cold, a narrower one does not reach the low side in time
xrsp xp reset vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* negative side
xtnn vinn trk gn vss sg13_lv_nmos w=8u l=0.13u ng=2
xtpn vinn trk_b gn vinn sg13_lv_pmos w=16u l=0.13u ng=4
xpdn gn hld vss vss sg13_lv_nmos w=3u l=0.13u
xfn vdd gn xn vss sg13_lv_nmos w=120u l=0.2u ng=12
xskn xn nbf sn vss sg13_lv_nmos w=375u l=0.5u ng=30
xssn sn trk vss vss sg13_lv_nmos w=30u l=0.13u ng=6
xchn xn vss cap_cmim w=16.33u l=16.33u
xrsn xn reset vss vss sg13_lv_nmos w=10u l=0.13u ng=2

.ends gruvane_th
