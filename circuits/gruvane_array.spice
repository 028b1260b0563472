.include gruvane_preamp.spice
.include gruvane_interface.spice

.subckt gruvane_array xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18
+ op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9
+ on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29
+ on30 on31 eq pbias nbias vdd vss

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

* output equalisers, closed by the pulse at the start of track
* every output, interpolated ones too, starts its settling from balance, so a saturated previous
* sample leaves no memory; 4/0.13 is about 0.6 kohm against the 17 kohm loads
xeq1 op1 eq on1 vss sg13_lv_nmos w=4u l=0.13u
xeq2 op2 eq on2 vss sg13_lv_nmos w=4u l=0.13u
xeq3 op3 eq on3 vss sg13_lv_nmos w=4u l=0.13u
xeq4 op4 eq on4 vss sg13_lv_nmos w=4u l=0.13u
xeq5 op5 eq on5 vss sg13_lv_nmos w=4u l=0.13u
xeq6 op6 eq on6 vss sg13_lv_nmos w=4u l=0.13u
xeq7 op7 eq on7 vss sg13_lv_nmos w=4u l=0.13u
xeq8 op8 eq on8 vss sg13_lv_nmos w=4u l=0.13u
xeq9 op9 eq on9 vss sg13_lv_nmos w=4u l=0.13u
xeq10 op10 eq on10 vss sg13_lv_nmos w=4u l=0.13u
xeq11 op11 eq on11 vss sg13_lv_nmos w=4u l=0.13u
xeq12 op12 eq on12 vss sg13_lv_nmos w=4u l=0.13u
xeq13 op13 eq on13 vss sg13_lv_nmos w=4u l=0.13u
xeq14 op14 eq on14 vss sg13_lv_nmos w=4u l=0.13u
xeq15 op15 eq on15 vss sg13_lv_nmos w=4u l=0.13u
xeq16 op16 eq on16 vss sg13_lv_nmos w=4u l=0.13u
xeq17 op17 eq on17 vss sg13_lv_nmos w=4u l=0.13u
xeq18 op18 eq on18 vss sg13_lv_nmos w=4u l=0.13u
xeq19 op19 eq on19 vss sg13_lv_nmos w=4u l=0.13u
xeq20 op20 eq on20 vss sg13_lv_nmos w=4u l=0.13u
xeq21 op21 eq on21 vss sg13_lv_nmos w=4u l=0.13u
xeq22 op22 eq on22 vss sg13_lv_nmos w=4u l=0.13u
xeq23 op23 eq on23 vss sg13_lv_nmos w=4u l=0.13u
xeq24 op24 eq on24 vss sg13_lv_nmos w=4u l=0.13u
xeq25 op25 eq on25 vss sg13_lv_nmos w=4u l=0.13u
xeq26 op26 eq on26 vss sg13_lv_nmos w=4u l=0.13u
xeq27 op27 eq on27 vss sg13_lv_nmos w=4u l=0.13u
xeq28 op28 eq on28 vss sg13_lv_nmos w=4u l=0.13u
xeq29 op29 eq on29 vss sg13_lv_nmos w=4u l=0.13u
xeq30 op30 eq on30 vss sg13_lv_nmos w=4u l=0.13u
xeq31 op31 eq on31 vss sg13_lv_nmos w=4u l=0.13u
xeqtop optop eq ontop vss sg13_lv_nmos w=4u l=0.13u
xeqbot opbot eq onbot vss sg13_lv_nmos w=4u l=0.13u

* averaging and interpolation
* 0.5/25.1: 13 kohm, so that the 26 kohm between neighbours is 1.5 R0
xrp1a op1 op2 vss rppd w=0.5u l=25.1u
xrp1b op2 op3 vss rppd w=0.5u l=25.1u
xrn1a on1 on2 vss rppd w=0.5u l=25.1u
xrn1b on2 on3 vss rppd w=0.5u l=25.1u
xrp3a op3 op4 vss rppd w=0.5u l=25.1u
xrp3b op4 op5 vss rppd w=0.5u l=25.1u
xrn3a on3 on4 vss rppd w=0.5u l=25.1u
xrn3b on4 on5 vss rppd w=0.5u l=25.1u
xrp5a op5 op6 vss rppd w=0.5u l=25.1u
xrp5b op6 op7 vss rppd w=0.5u l=25.1u
xrn5a on5 on6 vss rppd w=0.5u l=25.1u
xrn5b on6 on7 vss rppd w=0.5u l=25.1u
xrp7a op7 op8 vss rppd w=0.5u l=25.1u
xrp7b op8 op9 vss rppd w=0.5u l=25.1u
xrn7a on7 on8 vss rppd w=0.5u l=25.1u
xrn7b on8 on9 vss rppd w=0.5u l=25.1u
xrp9a op9 op10 vss rppd w=0.5u l=25.1u
xrp9b op10 op11 vss rppd w=0.5u l=25.1u
xrn9a on9 on10 vss rppd w=0.5u l=25.1u
xrn9b on10 on11 vss rppd w=0.5u l=25.1u
xrp11a op11 op12 vss rppd w=0.5u l=25.1u
xrp11b op12 op13 vss rppd w=0.5u l=25.1u
xrn11a on11 on12 vss rppd w=0.5u l=25.1u
xrn11b on12 on13 vss rppd w=0.5u l=25.1u
xrp13a op13 op14 vss rppd w=0.5u l=25.1u
xrp13b op14 op15 vss rppd w=0.5u l=25.1u
xrn13a on13 on14 vss rppd w=0.5u l=25.1u
xrn13b on14 on15 vss rppd w=0.5u l=25.1u
xrp15a op15 op16 vss rppd w=0.5u l=25.1u
xrp15b op16 op17 vss rppd w=0.5u l=25.1u
xrn15a on15 on16 vss rppd w=0.5u l=25.1u
xrn15b on16 on17 vss rppd w=0.5u l=25.1u
xrp17a op17 op18 vss rppd w=0.5u l=25.1u
xrp17b op18 op19 vss rppd w=0.5u l=25.1u
xrn17a on17 on18 vss rppd w=0.5u l=25.1u
xrn17b on18 on19 vss rppd w=0.5u l=25.1u
xrp19a op19 op20 vss rppd w=0.5u l=25.1u
xrp19b op20 op21 vss rppd w=0.5u l=25.1u
xrn19a on19 on20 vss rppd w=0.5u l=25.1u
xrn19b on20 on21 vss rppd w=0.5u l=25.1u
xrp21a op21 op22 vss rppd w=0.5u l=25.1u
xrp21b op22 op23 vss rppd w=0.5u l=25.1u
xrn21a on21 on22 vss rppd w=0.5u l=25.1u
xrn21b on22 on23 vss rppd w=0.5u l=25.1u
xrp23a op23 op24 vss rppd w=0.5u l=25.1u
xrp23b op24 op25 vss rppd w=0.5u l=25.1u
xrn23a on23 on24 vss rppd w=0.5u l=25.1u
xrn23b on24 on25 vss rppd w=0.5u l=25.1u
xrp25a op25 op26 vss rppd w=0.5u l=25.1u
xrp25b op26 op27 vss rppd w=0.5u l=25.1u
xrn25a on25 on26 vss rppd w=0.5u l=25.1u
xrn25b on26 on27 vss rppd w=0.5u l=25.1u
xrp27a op27 op28 vss rppd w=0.5u l=25.1u
xrp27b op28 op29 vss rppd w=0.5u l=25.1u
xrn27a on27 on28 vss rppd w=0.5u l=25.1u
xrn27b on28 on29 vss rppd w=0.5u l=25.1u
xrp29a op29 op30 vss rppd w=0.5u l=25.1u
xrp29b op30 op31 vss rppd w=0.5u l=25.1u
xrn29a on29 on30 vss rppd w=0.5u l=25.1u
xrn29b on30 on31 vss rppd w=0.5u l=25.1u

* termination
* 0.5/16.75: 8.7 kohm, 2 R1 - R0, with d = 1
xrtp op31 optop vss rppd w=0.5u l=16.75u
xrtn on31 ontop vss rppd w=0.5u l=16.75u
xrbp op1 opbot vss rppd w=0.5u l=16.75u
xrbn on1 onbot vss rppd w=0.5u l=16.75u

.ends gruvane_array
