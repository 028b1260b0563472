.include gruvane_preamp.spice
.include gruvane_interface.spice
.include gruvane_gain.spice

.subckt gruvane_array xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18
+ op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8
+ on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28
+ on29 on30 on31 eq pbias nbias vdd vss

* first stage: preamplifiers, k against taps k and 17-k, output k
xpre1 xp xn tap1 tap16 fp1 fn1 pbias vdd vss gruvane_preamp
xpre2 xp xn tap2 tap15 fp2 fn2 pbias vdd vss gruvane_preamp
xpre3 xp xn tap3 tap14 fp3 fn3 pbias vdd vss gruvane_preamp
xpre4 xp xn tap4 tap13 fp4 fn4 pbias vdd vss gruvane_preamp
xpre5 xp xn tap5 tap12 fp5 fn5 pbias vdd vss gruvane_preamp
xpre6 xp xn tap6 tap11 fp6 fn6 pbias vdd vss gruvane_preamp
xpre7 xp xn tap7 tap10 fp7 fn7 pbias vdd vss gruvane_preamp
xpre8 xp xn tap8 tap9 fp8 fn8 pbias vdd vss gruvane_preamp
xpre9 xp xn tap9 tap8 fp9 fn9 pbias vdd vss gruvane_preamp
xpre10 xp xn tap10 tap7 fp10 fn10 pbias vdd vss gruvane_preamp
xpre11 xp xn tap11 tap6 fp11 fn11 pbias vdd vss gruvane_preamp
xpre12 xp xn tap12 tap5 fp12 fn12 pbias vdd vss gruvane_preamp
xpre13 xp xn tap13 tap4 fp13 fn13 pbias vdd vss gruvane_preamp
xpre14 xp xn tap14 tap3 fp14 fn14 pbias vdd vss gruvane_preamp
xpre15 xp xn tap15 tap2 fp15 fn15 pbias vdd vss gruvane_preamp
xpre16 xp xn tap16 tap1 fp16 fn16 pbias vdd vss gruvane_preamp

* interface amplifiers at both edges
xedgetop xp xn tap16 tap1 tap15 tap2 fptop fntop pbias nbias vdd vss gruvane_interface
xedgebot xp xn tap1 tap16 tap2 tap15 fpbot fnbot pbias nbias vdd vss gruvane_interface

* first-stage averaging
* two 0.5/25.1 in series, 26 kohm between neighbours, 1.5 R0 as before the second stage; their
* midpoint drives nothing now, so the first stage charges only its own output node
xfpa1 fp1 fpm1 vss rppd w=0.5u l=25.1u
xfpb1 fpm1 fp2 vss rppd w=0.5u l=25.1u
xfna1 fn1 fnm1 vss rppd w=0.5u l=25.1u
xfnb1 fnm1 fn2 vss rppd w=0.5u l=25.1u
xfpa2 fp2 fpm2 vss rppd w=0.5u l=25.1u
xfpb2 fpm2 fp3 vss rppd w=0.5u l=25.1u
xfna2 fn2 fnm2 vss rppd w=0.5u l=25.1u
xfnb2 fnm2 fn3 vss rppd w=0.5u l=25.1u
xfpa3 fp3 fpm3 vss rppd w=0.5u l=25.1u
xfpb3 fpm3 fp4 vss rppd w=0.5u l=25.1u
xfna3 fn3 fnm3 vss rppd w=0.5u l=25.1u
xfnb3 fnm3 fn4 vss rppd w=0.5u l=25.1u
xfpa4 fp4 fpm4 vss rppd w=0.5u l=25.1u
xfpb4 fpm4 fp5 vss rppd w=0.5u l=25.1u
xfna4 fn4 fnm4 vss rppd w=0.5u l=25.1u
xfnb4 fnm4 fn5 vss rppd w=0.5u l=25.1u
xfpa5 fp5 fpm5 vss rppd w=0.5u l=25.1u
xfpb5 fpm5 fp6 vss rppd w=0.5u l=25.1u
xfna5 fn5 fnm5 vss rppd w=0.5u l=25.1u
xfnb5 fnm5 fn6 vss rppd w=0.5u l=25.1u
xfpa6 fp6 fpm6 vss rppd w=0.5u l=25.1u
xfpb6 fpm6 fp7 vss rppd w=0.5u l=25.1u
xfna6 fn6 fnm6 vss rppd w=0.5u l=25.1u
xfnb6 fnm6 fn7 vss rppd w=0.5u l=25.1u
xfpa7 fp7 fpm7 vss rppd w=0.5u l=25.1u
xfpb7 fpm7 fp8 vss rppd w=0.5u l=25.1u
xfna7 fn7 fnm7 vss rppd w=0.5u l=25.1u
xfnb7 fnm7 fn8 vss rppd w=0.5u l=25.1u
xfpa8 fp8 fpm8 vss rppd w=0.5u l=25.1u
xfpb8 fpm8 fp9 vss rppd w=0.5u l=25.1u
xfna8 fn8 fnm8 vss rppd w=0.5u l=25.1u
xfnb8 fnm8 fn9 vss rppd w=0.5u l=25.1u
xfpa9 fp9 fpm9 vss rppd w=0.5u l=25.1u
xfpb9 fpm9 fp10 vss rppd w=0.5u l=25.1u
xfna9 fn9 fnm9 vss rppd w=0.5u l=25.1u
xfnb9 fnm9 fn10 vss rppd w=0.5u l=25.1u
xfpa10 fp10 fpm10 vss rppd w=0.5u l=25.1u
xfpb10 fpm10 fp11 vss rppd w=0.5u l=25.1u
xfna10 fn10 fnm10 vss rppd w=0.5u l=25.1u
xfnb10 fnm10 fn11 vss rppd w=0.5u l=25.1u
xfpa11 fp11 fpm11 vss rppd w=0.5u l=25.1u
xfpb11 fpm11 fp12 vss rppd w=0.5u l=25.1u
xfna11 fn11 fnm11 vss rppd w=0.5u l=25.1u
xfnb11 fnm11 fn12 vss rppd w=0.5u l=25.1u
xfpa12 fp12 fpm12 vss rppd w=0.5u l=25.1u
xfpb12 fpm12 fp13 vss rppd w=0.5u l=25.1u
xfna12 fn12 fnm12 vss rppd w=0.5u l=25.1u
xfnb12 fnm12 fn13 vss rppd w=0.5u l=25.1u
xfpa13 fp13 fpm13 vss rppd w=0.5u l=25.1u
xfpb13 fpm13 fp14 vss rppd w=0.5u l=25.1u
xfna13 fn13 fnm13 vss rppd w=0.5u l=25.1u
xfnb13 fnm13 fn14 vss rppd w=0.5u l=25.1u
xfpa14 fp14 fpm14 vss rppd w=0.5u l=25.1u
xfpb14 fpm14 fp15 vss rppd w=0.5u l=25.1u
xfna14 fn14 fnm14 vss rppd w=0.5u l=25.1u
xfnb14 fnm14 fn15 vss rppd w=0.5u l=25.1u
xfpa15 fp15 fpm15 vss rppd w=0.5u l=25.1u
xfpb15 fpm15 fp16 vss rppd w=0.5u l=25.1u
xfna15 fn15 fnm15 vss rppd w=0.5u l=25.1u
xfnb15 fnm15 fn16 vss rppd w=0.5u l=25.1u

* first-stage termination
* 0.5/16.75: 8.7 kohm; the network solve without midpoints gives the same value as with them, since
* no midpoint carried current
xftp fp16 fptop vss rppd w=0.5u l=16.75u
xftn fn16 fntop vss rppd w=0.5u l=16.75u
xfbp fp1 fpbot vss rppd w=0.5u l=16.75u
xfbn fn1 fnbot vss rppd w=0.5u l=16.75u

* second stage: amplifier k drives output 2k-1, edge amplifiers from the interface outputs
xgain1 fp1 fn1 op1 on1 pbias vdd vss gruvane_gain
xgain2 fp2 fn2 op3 on3 pbias vdd vss gruvane_gain
xgain3 fp3 fn3 op5 on5 pbias vdd vss gruvane_gain
xgain4 fp4 fn4 op7 on7 pbias vdd vss gruvane_gain
xgain5 fp5 fn5 op9 on9 pbias vdd vss gruvane_gain
xgain6 fp6 fn6 op11 on11 pbias vdd vss gruvane_gain
xgain7 fp7 fn7 op13 on13 pbias vdd vss gruvane_gain
xgain8 fp8 fn8 op15 on15 pbias vdd vss gruvane_gain
xgain9 fp9 fn9 op17 on17 pbias vdd vss gruvane_gain
xgain10 fp10 fn10 op19 on19 pbias vdd vss gruvane_gain
xgain11 fp11 fn11 op21 on21 pbias vdd vss gruvane_gain
xgain12 fp12 fn12 op23 on23 pbias vdd vss gruvane_gain
xgain13 fp13 fn13 op25 on25 pbias vdd vss gruvane_gain
xgain14 fp14 fn14 op27 on27 pbias vdd vss gruvane_gain
xgain15 fp15 fn15 op29 on29 pbias vdd vss gruvane_gain
xgain16 fp16 fn16 op31 on31 pbias vdd vss gruvane_gain
xgaintop fptop fntop optop ontop pbias vdd vss gruvane_gain
xgainbot fpbot fnbot opbot onbot pbias vdd vss gruvane_gain

* second-stage interpolation and averaging
* 0.5/19.8: 10.4 kohm, 6 R0 between neighbours; the second stage averages little, because its
* network bends the edges of the transfer by as much again as the first stage does (0.19 LSB
* at transition 2 at slow_cold with 3 R0 against 0.14 with 6 R0, without mismatch)
xrp1a op1 op2 vss rppd w=0.5u l=19.8u
xrp1b op2 op3 vss rppd w=0.5u l=19.8u
xrn1a on1 on2 vss rppd w=0.5u l=19.8u
xrn1b on2 on3 vss rppd w=0.5u l=19.8u
xrp3a op3 op4 vss rppd w=0.5u l=19.8u
xrp3b op4 op5 vss rppd w=0.5u l=19.8u
xrn3a on3 on4 vss rppd w=0.5u l=19.8u
xrn3b on4 on5 vss rppd w=0.5u l=19.8u
xrp5a op5 op6 vss rppd w=0.5u l=19.8u
xrp5b op6 op7 vss rppd w=0.5u l=19.8u
xrn5a on5 on6 vss rppd w=0.5u l=19.8u
xrn5b on6 on7 vss rppd w=0.5u l=19.8u
xrp7a op7 op8 vss rppd w=0.5u l=19.8u
xrp7b op8 op9 vss rppd w=0.5u l=19.8u
xrn7a on7 on8 vss rppd w=0.5u l=19.8u
xrn7b on8 on9 vss rppd w=0.5u l=19.8u
xrp9a op9 op10 vss rppd w=0.5u l=19.8u
xrp9b op10 op11 vss rppd w=0.5u l=19.8u
xrn9a on9 on10 vss rppd w=0.5u l=19.8u
xrn9b on10 on11 vss rppd w=0.5u l=19.8u
xrp11a op11 op12 vss rppd w=0.5u l=19.8u
xrp11b op12 op13 vss rppd w=0.5u l=19.8u
xrn11a on11 on12 vss rppd w=0.5u l=19.8u
xrn11b on12 on13 vss rppd w=0.5u l=19.8u
xrp13a op13 op14 vss rppd w=0.5u l=19.8u
xrp13b op14 op15 vss rppd w=0.5u l=19.8u
xrn13a on13 on14 vss rppd w=0.5u l=19.8u
xrn13b on14 on15 vss rppd w=0.5u l=19.8u
xrp15a op15 op16 vss rppd w=0.5u l=19.8u
xrp15b op16 op17 vss rppd w=0.5u l=19.8u
xrn15a on15 on16 vss rppd w=0.5u l=19.8u
xrn15b on16 on17 vss rppd w=0.5u l=19.8u
xrp17a op17 op18 vss rppd w=0.5u l=19.8u
xrp17b op18 op19 vss rppd w=0.5u l=19.8u
xrn17a on17 on18 vss rppd w=0.5u l=19.8u
xrn17b on18 on19 vss rppd w=0.5u l=19.8u
xrp19a op19 op20 vss rppd w=0.5u l=19.8u
xrp19b op20 op21 vss rppd w=0.5u l=19.8u
xrn19a on19 on20 vss rppd w=0.5u l=19.8u
xrn19b on20 on21 vss rppd w=0.5u l=19.8u
xrp21a op21 op22 vss rppd w=0.5u l=19.8u
xrp21b op22 op23 vss rppd w=0.5u l=19.8u
xrn21a on21 on22 vss rppd w=0.5u l=19.8u
xrn21b on22 on23 vss rppd w=0.5u l=19.8u
xrp23a op23 op24 vss rppd w=0.5u l=19.8u
xrp23b op24 op25 vss rppd w=0.5u l=19.8u
xrn23a on23 on24 vss rppd w=0.5u l=19.8u
xrn23b on24 on25 vss rppd w=0.5u l=19.8u
xrp25a op25 op26 vss rppd w=0.5u l=19.8u
xrp25b op26 op27 vss rppd w=0.5u l=19.8u
xrn25a on25 on26 vss rppd w=0.5u l=19.8u
xrn25b on26 on27 vss rppd w=0.5u l=19.8u
xrp27a op27 op28 vss rppd w=0.5u l=19.8u
xrp27b op28 op29 vss rppd w=0.5u l=19.8u
xrn27a on27 on28 vss rppd w=0.5u l=19.8u
xrn27b on28 on29 vss rppd w=0.5u l=19.8u
xrp29a op29 op30 vss rppd w=0.5u l=19.8u
xrp29b op30 op31 vss rppd w=0.5u l=19.8u
xrn29a on29 on30 vss rppd w=0.5u l=19.8u
xrn29b on30 on31 vss rppd w=0.5u l=19.8u

* second-stage termination
* 0.5/6.6: 3.5 kohm, R0, from the model's network solve with the measured amplifier currents; the
* edge amplifier's input crosses only 0.6 LSB beyond transition 31, so this value differs from the
* first stage's 2 R1 - R0
xrtp op31 optop vss rppd w=0.5u l=6.6u
xrtn on31 ontop vss rppd w=0.5u l=6.6u
xrbp op1 opbot vss rppd w=0.5u l=6.6u
xrbn on1 onbot vss rppd w=0.5u l=6.6u

* equalisers, closed by the pulse at the start of track
* every output of both stages starts its settling from balance, so a saturated previous sample
* leaves no memory; 2/0.13 keeps the charge that each injects when it opens to a few mV
xfeq1 fp1 eq fn1 vss sg13_lv_nmos w=2u l=0.13u
xfeq2 fp2 eq fn2 vss sg13_lv_nmos w=2u l=0.13u
xfeq3 fp3 eq fn3 vss sg13_lv_nmos w=2u l=0.13u
xfeq4 fp4 eq fn4 vss sg13_lv_nmos w=2u l=0.13u
xfeq5 fp5 eq fn5 vss sg13_lv_nmos w=2u l=0.13u
xfeq6 fp6 eq fn6 vss sg13_lv_nmos w=2u l=0.13u
xfeq7 fp7 eq fn7 vss sg13_lv_nmos w=2u l=0.13u
xfeq8 fp8 eq fn8 vss sg13_lv_nmos w=2u l=0.13u
xfeq9 fp9 eq fn9 vss sg13_lv_nmos w=2u l=0.13u
xfeq10 fp10 eq fn10 vss sg13_lv_nmos w=2u l=0.13u
xfeq11 fp11 eq fn11 vss sg13_lv_nmos w=2u l=0.13u
xfeq12 fp12 eq fn12 vss sg13_lv_nmos w=2u l=0.13u
xfeq13 fp13 eq fn13 vss sg13_lv_nmos w=2u l=0.13u
xfeq14 fp14 eq fn14 vss sg13_lv_nmos w=2u l=0.13u
xfeq15 fp15 eq fn15 vss sg13_lv_nmos w=2u l=0.13u
xfeq16 fp16 eq fn16 vss sg13_lv_nmos w=2u l=0.13u
xfeqtop fptop eq fntop vss sg13_lv_nmos w=2u l=0.13u
xfeqbot fpbot eq fnbot vss sg13_lv_nmos w=2u l=0.13u
xeq1 op1 eq on1 vss sg13_lv_nmos w=2u l=0.13u
xeq2 op2 eq on2 vss sg13_lv_nmos w=2u l=0.13u
xeq3 op3 eq on3 vss sg13_lv_nmos w=2u l=0.13u
xeq4 op4 eq on4 vss sg13_lv_nmos w=2u l=0.13u
xeq5 op5 eq on5 vss sg13_lv_nmos w=2u l=0.13u
xeq6 op6 eq on6 vss sg13_lv_nmos w=2u l=0.13u
xeq7 op7 eq on7 vss sg13_lv_nmos w=2u l=0.13u
xeq8 op8 eq on8 vss sg13_lv_nmos w=2u l=0.13u
xeq9 op9 eq on9 vss sg13_lv_nmos w=2u l=0.13u
xeq10 op10 eq on10 vss sg13_lv_nmos w=2u l=0.13u
xeq11 op11 eq on11 vss sg13_lv_nmos w=2u l=0.13u
xeq12 op12 eq on12 vss sg13_lv_nmos w=2u l=0.13u
xeq13 op13 eq on13 vss sg13_lv_nmos w=2u l=0.13u
xeq14 op14 eq on14 vss sg13_lv_nmos w=2u l=0.13u
xeq15 op15 eq on15 vss sg13_lv_nmos w=2u l=0.13u
xeq16 op16 eq on16 vss sg13_lv_nmos w=2u l=0.13u
xeq17 op17 eq on17 vss sg13_lv_nmos w=2u l=0.13u
xeq18 op18 eq on18 vss sg13_lv_nmos w=2u l=0.13u
xeq19 op19 eq on19 vss sg13_lv_nmos w=2u l=0.13u
xeq20 op20 eq on20 vss sg13_lv_nmos w=2u l=0.13u
xeq21 op21 eq on21 vss sg13_lv_nmos w=2u l=0.13u
xeq22 op22 eq on22 vss sg13_lv_nmos w=2u l=0.13u
xeq23 op23 eq on23 vss sg13_lv_nmos w=2u l=0.13u
xeq24 op24 eq on24 vss sg13_lv_nmos w=2u l=0.13u
xeq25 op25 eq on25 vss sg13_lv_nmos w=2u l=0.13u
xeq26 op26 eq on26 vss sg13_lv_nmos w=2u l=0.13u
xeq27 op27 eq on27 vss sg13_lv_nmos w=2u l=0.13u
xeq28 op28 eq on28 vss sg13_lv_nmos w=2u l=0.13u
xeq29 op29 eq on29 vss sg13_lv_nmos w=2u l=0.13u
xeq30 op30 eq on30 vss sg13_lv_nmos w=2u l=0.13u
xeq31 op31 eq on31 vss sg13_lv_nmos w=2u l=0.13u
xeqtop optop eq ontop vss sg13_lv_nmos w=2u l=0.13u
xeqbot opbot eq onbot vss sg13_lv_nmos w=2u l=0.13u

.ends gruvane_array
