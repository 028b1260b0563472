.subckt gruvane_th vinp vinn xp xn trk trk_b hld vdd vss nbias

* sink gate filter
* 20 kohm and 1 pF (20 ns) keep the steps that the sink sources make at every hold off nbias
xrf nbias nbf vss rppd w=0.5u l=38u
xcf nbf vss cap_cmim w=25.8u l=25.8u

* the sink switches open with trk, before hld pulls the follower gates down; the follower then
* carries the last of its current into the hold node and stops itself, which lifts both sides
* alike, where a sink still running after the pull-down drains a step that depends on the input

* positive side
xtnp vinp trk gp vss sg13_lv_nmos w=4u l=0.13u
xtpp vinp trk_b gp vdd sg13_lv_pmos w=8u l=0.13u
xpdp gp hld vss vss sg13_lv_nmos w=2u l=0.13u
* 80/0.2: vgs about 0.39 V at 250 uA, output common mode 0.29 to 0.43 V over corners
xfp vdd gp xp vss sg13_lv_nmos w=80u l=0.2u ng=8
* 250/0.5: w/l 500 in weak inversion leaves 0.1 V across sink and switch at the lowest output
xskp xp nbf sp vss sg13_lv_nmos w=250u l=0.5u ng=20
* 20/0.13: 0.02 V at 250 uA
xssp sp trk vss vss sg13_lv_nmos w=20u l=0.13u ng=4
* 200 fF, bottom plate on vss
xchp xp vss cap_cmim w=11.55u l=11.55u

* negative side
xtnn vinn trk gn vss sg13_lv_nmos w=4u l=0.13u
xtpn vinn trk_b gn vdd sg13_lv_pmos w=8u l=0.13u
xpdn gn hld vss vss sg13_lv_nmos w=2u l=0.13u
xfn vdd gn xn vss sg13_lv_nmos w=80u l=0.2u ng=8
xskn xn nbf sn vss sg13_lv_nmos w=250u l=0.5u ng=20
xssn sn trk vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xchn xn vss cap_cmim w=11.55u l=11.55u

.ends gruvane_th
