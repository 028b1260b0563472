.include gruvane_preamp.spice
.include gruvane_interface.spice

.subckt gruvane_array xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18
+ op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9
+ on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29
+ on30 on31 trk pbias nbias vdd vss

* preamplifiers, k against taps k and 17-k
xpre1 xp xn tap1 tap16 op1 on1 pbias vdd vss gruvane_preamp
xpre2 xp xn tap2 tap15 op3 on3 pbias vdd vss gruvane_preamp
xpre3 xp xn tap3 tap14 op5 on5 pbias vdd vss gruvane_preamp
xpre4 xp xn tap4 tap13 op7 on7 pbias vdd vss gruvane_preamp
xpre5 xp xn tap5 tap12 op9 on9 pbias vdd vss gruvane_preamp
xpre6 xp xn tap6 tap11 op11 on11 pbias vdd vss gruvane_preamp
xpre7 xp xn tap7 tap10 op13 on13 pbias vdd vss gruvane_preamp
xpre8 xp xn tap8 tap9 op15 on15 pbias vdd vss gruvane_preamp
xpre9 xp xn tap9 tap8 op17 on17 pbias vdd vss gruvane_preamp
xpre10 xp xn tap10 tap7 op19 on19 pbias vdd vss gruvane_preamp
xpre11 xp xn tap11 tap6 op21 on21 pbias vdd vss gruvane_preamp
xpre12 xp xn tap12 tap5 op23 on23 pbias vdd vss gruvane_preamp
xpre13 xp xn tap13 tap4 op25 on25 pbias vdd vss gruvane_preamp
xpre14 xp xn tap14 tap3 op27 on27 pbias vdd vss gruvane_preamp
xpre15 xp xn tap15 tap2 op29 on29 pbias vdd vss gruvane_preamp
xpre16 xp xn tap16 tap1 op31 on31 pbias vdd vss gruvane_preamp

* interface amplifiers at both edges
xedgetop xp xn tap16 tap1 tap15 tap2 optop ontop pbias nbias vdd vss gruvane_interface
xedgebot xp xn tap1 tap16 tap2 tap15 opbot onbot pbias nbias vdd vss gruvane_interface

* output equalisers, closed while the track-and-hold tracks
* each preamplifier starts its hold from a balanced output, so a saturated previous sample leaves
* no memory at the strobe; 4/0.13 is about 1 kohm against the 23 kohm loads
xeq1 op1 trk on1 vss sg13_lv_nmos w=4u l=0.13u
xeq3 op3 trk on3 vss sg13_lv_nmos w=4u l=0.13u
xeq5 op5 trk on5 vss sg13_lv_nmos w=4u l=0.13u
xeq7 op7 trk on7 vss sg13_lv_nmos w=4u l=0.13u
xeq9 op9 trk on9 vss sg13_lv_nmos w=4u l=0.13u
xeq11 op11 trk on11 vss sg13_lv_nmos w=4u l=0.13u
xeq13 op13 trk on13 vss sg13_lv_nmos w=4u l=0.13u
xeq15 op15 trk on15 vss sg13_lv_nmos w=4u l=0.13u
xeq17 op17 trk on17 vss sg13_lv_nmos w=4u l=0.13u
xeq19 op19 trk on19 vss sg13_lv_nmos w=4u l=0.13u
xeq21 op21 trk on21 vss sg13_lv_nmos w=4u l=0.13u
xeq23 op23 trk on23 vss sg13_lv_nmos w=4u l=0.13u
xeq25 op25 trk on25 vss sg13_lv_nmos w=4u l=0.13u
xeq27 op27 trk on27 vss sg13_lv_nmos w=4u l=0.13u
xeq29 op29 trk on29 vss sg13_lv_nmos w=4u l=0.13u
xeq31 op31 trk on31 vss sg13_lv_nmos w=4u l=0.13u
xeqtop optop trk ontop vss sg13_lv_nmos w=4u l=0.13u
xeqbot opbot trk onbot vss sg13_lv_nmos w=4u l=0.13u

* averaging and interpolation
* 1/67: 17.3 kohm, so that the 34.6 kohm between neighbours is 1.5 R0
xrp1a op1 op2 vss rppd w=1u l=67u
xrp1b op2 op3 vss rppd w=1u l=67u
xrn1a on1 on2 vss rppd w=1u l=67u
xrn1b on2 on3 vss rppd w=1u l=67u
xrp3a op3 op4 vss rppd w=1u l=67u
xrp3b op4 op5 vss rppd w=1u l=67u
xrn3a on3 on4 vss rppd w=1u l=67u
xrn3b on4 on5 vss rppd w=1u l=67u
xrp5a op5 op6 vss rppd w=1u l=67u
xrp5b op6 op7 vss rppd w=1u l=67u
xrn5a on5 on6 vss rppd w=1u l=67u
xrn5b on6 on7 vss rppd w=1u l=67u
xrp7a op7 op8 vss rppd w=1u l=67u
xrp7b op8 op9 vss rppd w=1u l=67u
xrn7a on7 on8 vss rppd w=1u l=67u
xrn7b on8 on9 vss rppd w=1u l=67u
xrp9a op9 op10 vss rppd w=1u l=67u
xrp9b op10 op11 vss rppd w=1u l=67u
xrn9a on9 on10 vss rppd w=1u l=67u
xrn9b on10 on11 vss rppd w=1u l=67u
xrp11a op11 op12 vss rppd w=1u l=67u
xrp11b op12 op13 vss rppd w=1u l=67u
xrn11a on11 on12 vss rppd w=1u l=67u
xrn11b on12 on13 vss rppd w=1u l=67u
xrp13a op13 op14 vss rppd w=1u l=67u
xrp13b op14 op15 vss rppd w=1u l=67u
xrn13a on13 on14 vss rppd w=1u l=67u
xrn13b on14 on15 vss rppd w=1u l=67u
xrp15a op15 op16 vss rppd w=1u l=67u
xrp15b op16 op17 vss rppd w=1u l=67u
xrn15a on15 on16 vss rppd w=1u l=67u
xrn15b on16 on17 vss rppd w=1u l=67u
xrp17a op17 op18 vss rppd w=1u l=67u
xrp17b op18 op19 vss rppd w=1u l=67u
xrn17a on17 on18 vss rppd w=1u l=67u
xrn17b on18 on19 vss rppd w=1u l=67u
xrp19a op19 op20 vss rppd w=1u l=67u
xrp19b op20 op21 vss rppd w=1u l=67u
xrn19a on19 on20 vss rppd w=1u l=67u
xrn19b on20 on21 vss rppd w=1u l=67u
xrp21a op21 op22 vss rppd w=1u l=67u
xrp21b op22 op23 vss rppd w=1u l=67u
xrn21a on21 on22 vss rppd w=1u l=67u
xrn21b on22 on23 vss rppd w=1u l=67u
xrp23a op23 op24 vss rppd w=1u l=67u
xrp23b op24 op25 vss rppd w=1u l=67u
xrn23a on23 on24 vss rppd w=1u l=67u
xrn23b on24 on25 vss rppd w=1u l=67u
xrp25a op25 op26 vss rppd w=1u l=67u
xrp25b op26 op27 vss rppd w=1u l=67u
xrn25a on25 on26 vss rppd w=1u l=67u
xrn25b on26 on27 vss rppd w=1u l=67u
xrp27a op27 op28 vss rppd w=1u l=67u
xrp27b op28 op29 vss rppd w=1u l=67u
xrn27a on27 on28 vss rppd w=1u l=67u
xrn27b on28 on29 vss rppd w=1u l=67u
xrp29a op29 op30 vss rppd w=1u l=67u
xrp29b op30 op31 vss rppd w=1u l=67u
xrn29a on29 on30 vss rppd w=1u l=67u
xrn29b on30 on31 vss rppd w=1u l=67u

* termination
* 1/44.6: 11.5 kohm, 2 R1 - R0, with d = 1
* 30 or 60 um instead moves both outermost transitions by about 0.08 LSB
xrtp op31 optop vss rppd w=1u l=44.6u
xrtn on31 ontop vss rppd w=1u l=44.6u
xrbp op1 opbot vss rppd w=1u l=44.6u
xrbn on1 onbot vss rppd w=1u l=44.6u

* wiring
* inputs along 18 amplifiers, about 400 um each
xwxp xp vss cparasitic c=40f
xwxn xn vss cparasitic c=40f
* tap lines from the ladder, about 100 um each
xwt1 tap1 vss cparasitic c=10f
xwt2 tap2 vss cparasitic c=10f
xwt3 tap3 vss cparasitic c=10f
xwt4 tap4 vss cparasitic c=10f
xwt5 tap5 vss cparasitic c=10f
xwt6 tap6 vss cparasitic c=10f
xwt7 tap7 vss cparasitic c=10f
xwt8 tap8 vss cparasitic c=10f
xwt9 tap9 vss cparasitic c=10f
xwt10 tap10 vss cparasitic c=10f
xwt11 tap11 vss cparasitic c=10f
xwt12 tap12 vss cparasitic c=10f
xwt13 tap13 vss cparasitic c=10f
xwt14 tap14 vss cparasitic c=10f
xwt15 tap15 vss cparasitic c=10f
xwt16 tap16 vss cparasitic c=10f
* outputs to the comparator column, about 50 um each
xwp1 op1 vss cparasitic c=5f
xwn1 on1 vss cparasitic c=5f
xwp2 op2 vss cparasitic c=5f
xwn2 on2 vss cparasitic c=5f
xwp3 op3 vss cparasitic c=5f
xwn3 on3 vss cparasitic c=5f
xwp4 op4 vss cparasitic c=5f
xwn4 on4 vss cparasitic c=5f
xwp5 op5 vss cparasitic c=5f
xwn5 on5 vss cparasitic c=5f
xwp6 op6 vss cparasitic c=5f
xwn6 on6 vss cparasitic c=5f
xwp7 op7 vss cparasitic c=5f
xwn7 on7 vss cparasitic c=5f
xwp8 op8 vss cparasitic c=5f
xwn8 on8 vss cparasitic c=5f
xwp9 op9 vss cparasitic c=5f
xwn9 on9 vss cparasitic c=5f
xwp10 op10 vss cparasitic c=5f
xwn10 on10 vss cparasitic c=5f
xwp11 op11 vss cparasitic c=5f
xwn11 on11 vss cparasitic c=5f
xwp12 op12 vss cparasitic c=5f
xwn12 on12 vss cparasitic c=5f
xwp13 op13 vss cparasitic c=5f
xwn13 on13 vss cparasitic c=5f
xwp14 op14 vss cparasitic c=5f
xwn14 on14 vss cparasitic c=5f
xwp15 op15 vss cparasitic c=5f
xwn15 on15 vss cparasitic c=5f
xwp16 op16 vss cparasitic c=5f
xwn16 on16 vss cparasitic c=5f
xwp17 op17 vss cparasitic c=5f
xwn17 on17 vss cparasitic c=5f
xwp18 op18 vss cparasitic c=5f
xwn18 on18 vss cparasitic c=5f
xwp19 op19 vss cparasitic c=5f
xwn19 on19 vss cparasitic c=5f
xwp20 op20 vss cparasitic c=5f
xwn20 on20 vss cparasitic c=5f
xwp21 op21 vss cparasitic c=5f
xwn21 on21 vss cparasitic c=5f
xwp22 op22 vss cparasitic c=5f
xwn22 on22 vss cparasitic c=5f
xwp23 op23 vss cparasitic c=5f
xwn23 on23 vss cparasitic c=5f
xwp24 op24 vss cparasitic c=5f
xwn24 on24 vss cparasitic c=5f
xwp25 op25 vss cparasitic c=5f
xwn25 on25 vss cparasitic c=5f
xwp26 op26 vss cparasitic c=5f
xwn26 on26 vss cparasitic c=5f
xwp27 op27 vss cparasitic c=5f
xwn27 on27 vss cparasitic c=5f
xwp28 op28 vss cparasitic c=5f
xwn28 on28 vss cparasitic c=5f
xwp29 op29 vss cparasitic c=5f
xwn29 on29 vss cparasitic c=5f
xwp30 op30 vss cparasitic c=5f
xwn30 on30 vss cparasitic c=5f
xwp31 op31 vss cparasitic c=5f
xwn31 on31 vss cparasitic c=5f

.ends gruvane_array
