.subckt gruvane_adc vinp vinn vrt vrb clk clk_enc therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18
+ therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ vdd vss

* bias and clock
xbias pbias nbias vdd vss gruvane_bias
xclock clk trk trk_b hld eq strobe clk_enc pbias nbias vdd vss gruvane_clock

* sampling and reference
xth vinp vinn xp xn trk trk_b hld vdd vss nbias gruvane_th
xladder vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 gruvane_ladder

* preamplifier array
xarray xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21
+ op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11
+ on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30
+ on31 eq pbias nbias vdd vss gruvane_array

* comparators, output j drives therm j-1
xcmp1 op1 on1 strobe therm0 vdd vss gruvane_comparator
xcmp2 op2 on2 strobe therm1 vdd vss gruvane_comparator
xcmp3 op3 on3 strobe therm2 vdd vss gruvane_comparator
xcmp4 op4 on4 strobe therm3 vdd vss gruvane_comparator
xcmp5 op5 on5 strobe therm4 vdd vss gruvane_comparator
xcmp6 op6 on6 strobe therm5 vdd vss gruvane_comparator
xcmp7 op7 on7 strobe therm6 vdd vss gruvane_comparator
xcmp8 op8 on8 strobe therm7 vdd vss gruvane_comparator
xcmp9 op9 on9 strobe therm8 vdd vss gruvane_comparator
xcmp10 op10 on10 strobe therm9 vdd vss gruvane_comparator
xcmp11 op11 on11 strobe therm10 vdd vss gruvane_comparator
xcmp12 op12 on12 strobe therm11 vdd vss gruvane_comparator
xcmp13 op13 on13 strobe therm12 vdd vss gruvane_comparator
xcmp14 op14 on14 strobe therm13 vdd vss gruvane_comparator
xcmp15 op15 on15 strobe therm14 vdd vss gruvane_comparator
xcmp16 op16 on16 strobe therm15 vdd vss gruvane_comparator
xcmp17 op17 on17 strobe therm16 vdd vss gruvane_comparator
xcmp18 op18 on18 strobe therm17 vdd vss gruvane_comparator
xcmp19 op19 on19 strobe therm18 vdd vss gruvane_comparator
xcmp20 op20 on20 strobe therm19 vdd vss gruvane_comparator
xcmp21 op21 on21 strobe therm20 vdd vss gruvane_comparator
xcmp22 op22 on22 strobe therm21 vdd vss gruvane_comparator
xcmp23 op23 on23 strobe therm22 vdd vss gruvane_comparator
xcmp24 op24 on24 strobe therm23 vdd vss gruvane_comparator
xcmp25 op25 on25 strobe therm24 vdd vss gruvane_comparator
xcmp26 op26 on26 strobe therm25 vdd vss gruvane_comparator
xcmp27 op27 on27 strobe therm26 vdd vss gruvane_comparator
xcmp28 op28 on28 strobe therm27 vdd vss gruvane_comparator
xcmp29 op29 on29 strobe therm28 vdd vss gruvane_comparator
xcmp30 op30 on30 strobe therm29 vdd vss gruvane_comparator
xcmp31 op31 on31 strobe therm30 vdd vss gruvane_comparator

* routing from the comparator column to the encoder, about 100 um each
xwt0 therm0 vss cparasitic c=10f
xwt1 therm1 vss cparasitic c=10f
xwt2 therm2 vss cparasitic c=10f
xwt3 therm3 vss cparasitic c=10f
xwt4 therm4 vss cparasitic c=10f
xwt5 therm5 vss cparasitic c=10f
xwt6 therm6 vss cparasitic c=10f
xwt7 therm7 vss cparasitic c=10f
xwt8 therm8 vss cparasitic c=10f
xwt9 therm9 vss cparasitic c=10f
xwt10 therm10 vss cparasitic c=10f
xwt11 therm11 vss cparasitic c=10f
xwt12 therm12 vss cparasitic c=10f
xwt13 therm13 vss cparasitic c=10f
xwt14 therm14 vss cparasitic c=10f
xwt15 therm15 vss cparasitic c=10f
xwt16 therm16 vss cparasitic c=10f
xwt17 therm17 vss cparasitic c=10f
xwt18 therm18 vss cparasitic c=10f
xwt19 therm19 vss cparasitic c=10f
xwt20 therm20 vss cparasitic c=10f
xwt21 therm21 vss cparasitic c=10f
xwt22 therm22 vss cparasitic c=10f
xwt23 therm23 vss cparasitic c=10f
xwt24 therm24 vss cparasitic c=10f
xwt25 therm25 vss cparasitic c=10f
xwt26 therm26 vss cparasitic c=10f
xwt27 therm27 vss cparasitic c=10f
xwt28 therm28 vss cparasitic c=10f
xwt29 therm29 vss cparasitic c=10f
xwt30 therm30 vss cparasitic c=10f

.ends gruvane_adc
