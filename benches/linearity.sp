gruvane linearity: held span, array dc sweep and comparator offsets

* held +fs, -fs and +2.5 LSB at the clock edges 2, 6 and 10 ns, changed at the falling edges, then a
* successive approximation of each comparator's offset over the next 7 strobes
.param period=4n tedge0=2n vcm_in=0.75 probe=62.5m

* klu: about half the run time of the sparse solver on this deck, with the same tolerances
.option klu

vdd vdd 0 {vdd}
vss vss 0 0
xbias pbias nbias vdd vss gruvane_bias

* clock, 50 ps edges into 50 ohm
vclk clk_src 0 pulse(0 {vdd} {tedge0 - 25p} 50p 50p {period/2 - 50p} {period})
rclk clk_src clk 50
xclock clk trk trk_b hld eq strobe clk_enc pbias nbias vdd vss gruvane_clock
cenc clk_enc 0 10f

* differential input through 50 ohm a side
vdiff vd 0 pwl(0 0.4 {tedge0 + 0.5*period} 0.4 {tedge0 + 0.5*period + 100p} -0.4
+ {tedge0 + 1.5*period} -0.4 {tedge0 + 1.5*period + 100p} {probe}
+ {tedge0 + 2.5*period} {probe} {tedge0 + 2.5*period + 100p} 0)
bvinp vinp_src 0 v = {vcm_in} + 0.5*v(vd)
bvinn vinn_src 0 v = {vcm_in} - 0.5*v(vd)
rinp vinp_src vinp 50
rinn vinn_src vinn 50
xth vinp vinn thp thn trk trk_b hld vdd vss nbias gruvane_th

* array input, from the t/h in transient and forced for the dc sweeps
rthp thp xp 1m
rthn thn xn 1m
vcmf cmf 0 0.36
vsweep sweep 0 0
efp fp cmf sweep 0 0.5
efn fn cmf sweep 0 -0.5
rfp fp xp 1e12
rfn fn xn 1e12

* ladder ends through the reference's output resistance
vrt vrt_src 0 0.53
rrt vrt_src vrt 5
vrb vrb_src 0 0.19
rrb vrb_src vrb 5
xladder vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 gruvane_ladder

xarray xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 eq pbias nbias vdd vss gruvane_array

* comparator inputs: on the array while it holds its samples, then on their own offset search
* through about the array's output resistance
vonarray onarray 0 pwl(0 1 {tedge0 + 2.75*period} 1 {tedge0 + 2.75*period + 50p} 0)
vonsearch onsearch 0 pwl(0 0 {tedge0 + 2.75*period} 0 {tedge0 + 2.75*period + 50p} 1)
.model connect sw vt=0.5 vh=0.1 ron=10 roff=1e9
vcmc cmc 0 0.3

* search steps of 12, 6, 3, 1.5, 0.75 and 0.375 mV against the sign of each decision, applied 3 ns after
* the clock edge once the decision is latched: 1e-3 v(step) amperes for 0.5 ns into 1 pF
vstep step 0 pwl(0 0
+ {tedge0 + 3*period + 3n} 0 {tedge0 + 3*period + 3n + 20p} 24m {tedge0 + 3*period + 3n + 500p} 24m {tedge0 + 3*period + 3n + 520p} 0
+ {tedge0 + 4*period + 3n} 0 {tedge0 + 4*period + 3n + 20p} 12m {tedge0 + 4*period + 3n + 500p} 12m {tedge0 + 4*period + 3n + 520p} 0
+ {tedge0 + 5*period + 3n} 0 {tedge0 + 5*period + 3n + 20p} 6m {tedge0 + 5*period + 3n + 500p} 6m {tedge0 + 5*period + 3n + 520p} 0
+ {tedge0 + 6*period + 3n} 0 {tedge0 + 6*period + 3n + 20p} 3m {tedge0 + 6*period + 3n + 500p} 3m {tedge0 + 6*period + 3n + 520p} 0
+ {tedge0 + 7*period + 3n} 0 {tedge0 + 7*period + 3n + 20p} 1.5m {tedge0 + 7*period + 3n + 500p} 1.5m {tedge0 + 7*period + 3n + 520p} 0
+ {tedge0 + 8*period + 3n} 0 {tedge0 + 8*period + 3n + 20p} 0.75m {tedge0 + 8*period + 3n + 500p} 0.75m {tedge0 + 8*period + 3n + 520p} 0)
bsearch1 0 search1 i = 1e-3*v(step)*(v(q1) > 0.5*v(vdd) ? -1 : 1)
csearch1 search1 0 1p
rsearch1 search1 0 1e12
esp1 sp1 cmc search1 0 0.5
esn1 sn1 cmc search1 0 -0.5
rsp1 sp1 rp1 14k
rsn1 sn1 rn1 14k
sap1 op1 cp1 onarray 0 connect
san1 on1 cn1 onarray 0 connect
srp1 rp1 cp1 onsearch 0 connect
srn1 rn1 cn1 onsearch 0 connect
xcmp1 cp1 cn1 strobe q1 vdd vss gruvane_comparator
xwq1 q1 vss cparasitic c=10f
bsearch2 0 search2 i = 1e-3*v(step)*(v(q2) > 0.5*v(vdd) ? -1 : 1)
csearch2 search2 0 1p
rsearch2 search2 0 1e12
esp2 sp2 cmc search2 0 0.5
esn2 sn2 cmc search2 0 -0.5
rsp2 sp2 rp2 14k
rsn2 sn2 rn2 14k
sap2 op2 cp2 onarray 0 connect
san2 on2 cn2 onarray 0 connect
srp2 rp2 cp2 onsearch 0 connect
srn2 rn2 cn2 onsearch 0 connect
xcmp2 cp2 cn2 strobe q2 vdd vss gruvane_comparator
xwq2 q2 vss cparasitic c=10f
bsearch3 0 search3 i = 1e-3*v(step)*(v(q3) > 0.5*v(vdd) ? -1 : 1)
csearch3 search3 0 1p
rsearch3 search3 0 1e12
esp3 sp3 cmc search3 0 0.5
esn3 sn3 cmc search3 0 -0.5
rsp3 sp3 rp3 14k
rsn3 sn3 rn3 14k
sap3 op3 cp3 onarray 0 connect
san3 on3 cn3 onarray 0 connect
srp3 rp3 cp3 onsearch 0 connect
srn3 rn3 cn3 onsearch 0 connect
xcmp3 cp3 cn3 strobe q3 vdd vss gruvane_comparator
xwq3 q3 vss cparasitic c=10f
bsearch4 0 search4 i = 1e-3*v(step)*(v(q4) > 0.5*v(vdd) ? -1 : 1)
csearch4 search4 0 1p
rsearch4 search4 0 1e12
esp4 sp4 cmc search4 0 0.5
esn4 sn4 cmc search4 0 -0.5
rsp4 sp4 rp4 14k
rsn4 sn4 rn4 14k
sap4 op4 cp4 onarray 0 connect
san4 on4 cn4 onarray 0 connect
srp4 rp4 cp4 onsearch 0 connect
srn4 rn4 cn4 onsearch 0 connect
xcmp4 cp4 cn4 strobe q4 vdd vss gruvane_comparator
xwq4 q4 vss cparasitic c=10f
bsearch5 0 search5 i = 1e-3*v(step)*(v(q5) > 0.5*v(vdd) ? -1 : 1)
csearch5 search5 0 1p
rsearch5 search5 0 1e12
esp5 sp5 cmc search5 0 0.5
esn5 sn5 cmc search5 0 -0.5
rsp5 sp5 rp5 14k
rsn5 sn5 rn5 14k
sap5 op5 cp5 onarray 0 connect
san5 on5 cn5 onarray 0 connect
srp5 rp5 cp5 onsearch 0 connect
srn5 rn5 cn5 onsearch 0 connect
xcmp5 cp5 cn5 strobe q5 vdd vss gruvane_comparator
xwq5 q5 vss cparasitic c=10f
bsearch6 0 search6 i = 1e-3*v(step)*(v(q6) > 0.5*v(vdd) ? -1 : 1)
csearch6 search6 0 1p
rsearch6 search6 0 1e12
esp6 sp6 cmc search6 0 0.5
esn6 sn6 cmc search6 0 -0.5
rsp6 sp6 rp6 14k
rsn6 sn6 rn6 14k
sap6 op6 cp6 onarray 0 connect
san6 on6 cn6 onarray 0 connect
srp6 rp6 cp6 onsearch 0 connect
srn6 rn6 cn6 onsearch 0 connect
xcmp6 cp6 cn6 strobe q6 vdd vss gruvane_comparator
xwq6 q6 vss cparasitic c=10f
bsearch7 0 search7 i = 1e-3*v(step)*(v(q7) > 0.5*v(vdd) ? -1 : 1)
csearch7 search7 0 1p
rsearch7 search7 0 1e12
esp7 sp7 cmc search7 0 0.5
esn7 sn7 cmc search7 0 -0.5
rsp7 sp7 rp7 14k
rsn7 sn7 rn7 14k
sap7 op7 cp7 onarray 0 connect
san7 on7 cn7 onarray 0 connect
srp7 rp7 cp7 onsearch 0 connect
srn7 rn7 cn7 onsearch 0 connect
xcmp7 cp7 cn7 strobe q7 vdd vss gruvane_comparator
xwq7 q7 vss cparasitic c=10f
bsearch8 0 search8 i = 1e-3*v(step)*(v(q8) > 0.5*v(vdd) ? -1 : 1)
csearch8 search8 0 1p
rsearch8 search8 0 1e12
esp8 sp8 cmc search8 0 0.5
esn8 sn8 cmc search8 0 -0.5
rsp8 sp8 rp8 14k
rsn8 sn8 rn8 14k
sap8 op8 cp8 onarray 0 connect
san8 on8 cn8 onarray 0 connect
srp8 rp8 cp8 onsearch 0 connect
srn8 rn8 cn8 onsearch 0 connect
xcmp8 cp8 cn8 strobe q8 vdd vss gruvane_comparator
xwq8 q8 vss cparasitic c=10f
bsearch9 0 search9 i = 1e-3*v(step)*(v(q9) > 0.5*v(vdd) ? -1 : 1)
csearch9 search9 0 1p
rsearch9 search9 0 1e12
esp9 sp9 cmc search9 0 0.5
esn9 sn9 cmc search9 0 -0.5
rsp9 sp9 rp9 14k
rsn9 sn9 rn9 14k
sap9 op9 cp9 onarray 0 connect
san9 on9 cn9 onarray 0 connect
srp9 rp9 cp9 onsearch 0 connect
srn9 rn9 cn9 onsearch 0 connect
xcmp9 cp9 cn9 strobe q9 vdd vss gruvane_comparator
xwq9 q9 vss cparasitic c=10f
bsearch10 0 search10 i = 1e-3*v(step)*(v(q10) > 0.5*v(vdd) ? -1 : 1)
csearch10 search10 0 1p
rsearch10 search10 0 1e12
esp10 sp10 cmc search10 0 0.5
esn10 sn10 cmc search10 0 -0.5
rsp10 sp10 rp10 14k
rsn10 sn10 rn10 14k
sap10 op10 cp10 onarray 0 connect
san10 on10 cn10 onarray 0 connect
srp10 rp10 cp10 onsearch 0 connect
srn10 rn10 cn10 onsearch 0 connect
xcmp10 cp10 cn10 strobe q10 vdd vss gruvane_comparator
xwq10 q10 vss cparasitic c=10f
bsearch11 0 search11 i = 1e-3*v(step)*(v(q11) > 0.5*v(vdd) ? -1 : 1)
csearch11 search11 0 1p
rsearch11 search11 0 1e12
esp11 sp11 cmc search11 0 0.5
esn11 sn11 cmc search11 0 -0.5
rsp11 sp11 rp11 14k
rsn11 sn11 rn11 14k
sap11 op11 cp11 onarray 0 connect
san11 on11 cn11 onarray 0 connect
srp11 rp11 cp11 onsearch 0 connect
srn11 rn11 cn11 onsearch 0 connect
xcmp11 cp11 cn11 strobe q11 vdd vss gruvane_comparator
xwq11 q11 vss cparasitic c=10f
bsearch12 0 search12 i = 1e-3*v(step)*(v(q12) > 0.5*v(vdd) ? -1 : 1)
csearch12 search12 0 1p
rsearch12 search12 0 1e12
esp12 sp12 cmc search12 0 0.5
esn12 sn12 cmc search12 0 -0.5
rsp12 sp12 rp12 14k
rsn12 sn12 rn12 14k
sap12 op12 cp12 onarray 0 connect
san12 on12 cn12 onarray 0 connect
srp12 rp12 cp12 onsearch 0 connect
srn12 rn12 cn12 onsearch 0 connect
xcmp12 cp12 cn12 strobe q12 vdd vss gruvane_comparator
xwq12 q12 vss cparasitic c=10f
bsearch13 0 search13 i = 1e-3*v(step)*(v(q13) > 0.5*v(vdd) ? -1 : 1)
csearch13 search13 0 1p
rsearch13 search13 0 1e12
esp13 sp13 cmc search13 0 0.5
esn13 sn13 cmc search13 0 -0.5
rsp13 sp13 rp13 14k
rsn13 sn13 rn13 14k
sap13 op13 cp13 onarray 0 connect
san13 on13 cn13 onarray 0 connect
srp13 rp13 cp13 onsearch 0 connect
srn13 rn13 cn13 onsearch 0 connect
xcmp13 cp13 cn13 strobe q13 vdd vss gruvane_comparator
xwq13 q13 vss cparasitic c=10f
bsearch14 0 search14 i = 1e-3*v(step)*(v(q14) > 0.5*v(vdd) ? -1 : 1)
csearch14 search14 0 1p
rsearch14 search14 0 1e12
esp14 sp14 cmc search14 0 0.5
esn14 sn14 cmc search14 0 -0.5
rsp14 sp14 rp14 14k
rsn14 sn14 rn14 14k
sap14 op14 cp14 onarray 0 connect
san14 on14 cn14 onarray 0 connect
srp14 rp14 cp14 onsearch 0 connect
srn14 rn14 cn14 onsearch 0 connect
xcmp14 cp14 cn14 strobe q14 vdd vss gruvane_comparator
xwq14 q14 vss cparasitic c=10f
bsearch15 0 search15 i = 1e-3*v(step)*(v(q15) > 0.5*v(vdd) ? -1 : 1)
csearch15 search15 0 1p
rsearch15 search15 0 1e12
esp15 sp15 cmc search15 0 0.5
esn15 sn15 cmc search15 0 -0.5
rsp15 sp15 rp15 14k
rsn15 sn15 rn15 14k
sap15 op15 cp15 onarray 0 connect
san15 on15 cn15 onarray 0 connect
srp15 rp15 cp15 onsearch 0 connect
srn15 rn15 cn15 onsearch 0 connect
xcmp15 cp15 cn15 strobe q15 vdd vss gruvane_comparator
xwq15 q15 vss cparasitic c=10f
bsearch16 0 search16 i = 1e-3*v(step)*(v(q16) > 0.5*v(vdd) ? -1 : 1)
csearch16 search16 0 1p
rsearch16 search16 0 1e12
esp16 sp16 cmc search16 0 0.5
esn16 sn16 cmc search16 0 -0.5
rsp16 sp16 rp16 14k
rsn16 sn16 rn16 14k
sap16 op16 cp16 onarray 0 connect
san16 on16 cn16 onarray 0 connect
srp16 rp16 cp16 onsearch 0 connect
srn16 rn16 cn16 onsearch 0 connect
xcmp16 cp16 cn16 strobe q16 vdd vss gruvane_comparator
xwq16 q16 vss cparasitic c=10f
bsearch17 0 search17 i = 1e-3*v(step)*(v(q17) > 0.5*v(vdd) ? -1 : 1)
csearch17 search17 0 1p
rsearch17 search17 0 1e12
esp17 sp17 cmc search17 0 0.5
esn17 sn17 cmc search17 0 -0.5
rsp17 sp17 rp17 14k
rsn17 sn17 rn17 14k
sap17 op17 cp17 onarray 0 connect
san17 on17 cn17 onarray 0 connect
srp17 rp17 cp17 onsearch 0 connect
srn17 rn17 cn17 onsearch 0 connect
xcmp17 cp17 cn17 strobe q17 vdd vss gruvane_comparator
xwq17 q17 vss cparasitic c=10f
bsearch18 0 search18 i = 1e-3*v(step)*(v(q18) > 0.5*v(vdd) ? -1 : 1)
csearch18 search18 0 1p
rsearch18 search18 0 1e12
esp18 sp18 cmc search18 0 0.5
esn18 sn18 cmc search18 0 -0.5
rsp18 sp18 rp18 14k
rsn18 sn18 rn18 14k
sap18 op18 cp18 onarray 0 connect
san18 on18 cn18 onarray 0 connect
srp18 rp18 cp18 onsearch 0 connect
srn18 rn18 cn18 onsearch 0 connect
xcmp18 cp18 cn18 strobe q18 vdd vss gruvane_comparator
xwq18 q18 vss cparasitic c=10f
bsearch19 0 search19 i = 1e-3*v(step)*(v(q19) > 0.5*v(vdd) ? -1 : 1)
csearch19 search19 0 1p
rsearch19 search19 0 1e12
esp19 sp19 cmc search19 0 0.5
esn19 sn19 cmc search19 0 -0.5
rsp19 sp19 rp19 14k
rsn19 sn19 rn19 14k
sap19 op19 cp19 onarray 0 connect
san19 on19 cn19 onarray 0 connect
srp19 rp19 cp19 onsearch 0 connect
srn19 rn19 cn19 onsearch 0 connect
xcmp19 cp19 cn19 strobe q19 vdd vss gruvane_comparator
xwq19 q19 vss cparasitic c=10f
bsearch20 0 search20 i = 1e-3*v(step)*(v(q20) > 0.5*v(vdd) ? -1 : 1)
csearch20 search20 0 1p
rsearch20 search20 0 1e12
esp20 sp20 cmc search20 0 0.5
esn20 sn20 cmc search20 0 -0.5
rsp20 sp20 rp20 14k
rsn20 sn20 rn20 14k
sap20 op20 cp20 onarray 0 connect
san20 on20 cn20 onarray 0 connect
srp20 rp20 cp20 onsearch 0 connect
srn20 rn20 cn20 onsearch 0 connect
xcmp20 cp20 cn20 strobe q20 vdd vss gruvane_comparator
xwq20 q20 vss cparasitic c=10f
bsearch21 0 search21 i = 1e-3*v(step)*(v(q21) > 0.5*v(vdd) ? -1 : 1)
csearch21 search21 0 1p
rsearch21 search21 0 1e12
esp21 sp21 cmc search21 0 0.5
esn21 sn21 cmc search21 0 -0.5
rsp21 sp21 rp21 14k
rsn21 sn21 rn21 14k
sap21 op21 cp21 onarray 0 connect
san21 on21 cn21 onarray 0 connect
srp21 rp21 cp21 onsearch 0 connect
srn21 rn21 cn21 onsearch 0 connect
xcmp21 cp21 cn21 strobe q21 vdd vss gruvane_comparator
xwq21 q21 vss cparasitic c=10f
bsearch22 0 search22 i = 1e-3*v(step)*(v(q22) > 0.5*v(vdd) ? -1 : 1)
csearch22 search22 0 1p
rsearch22 search22 0 1e12
esp22 sp22 cmc search22 0 0.5
esn22 sn22 cmc search22 0 -0.5
rsp22 sp22 rp22 14k
rsn22 sn22 rn22 14k
sap22 op22 cp22 onarray 0 connect
san22 on22 cn22 onarray 0 connect
srp22 rp22 cp22 onsearch 0 connect
srn22 rn22 cn22 onsearch 0 connect
xcmp22 cp22 cn22 strobe q22 vdd vss gruvane_comparator
xwq22 q22 vss cparasitic c=10f
bsearch23 0 search23 i = 1e-3*v(step)*(v(q23) > 0.5*v(vdd) ? -1 : 1)
csearch23 search23 0 1p
rsearch23 search23 0 1e12
esp23 sp23 cmc search23 0 0.5
esn23 sn23 cmc search23 0 -0.5
rsp23 sp23 rp23 14k
rsn23 sn23 rn23 14k
sap23 op23 cp23 onarray 0 connect
san23 on23 cn23 onarray 0 connect
srp23 rp23 cp23 onsearch 0 connect
srn23 rn23 cn23 onsearch 0 connect
xcmp23 cp23 cn23 strobe q23 vdd vss gruvane_comparator
xwq23 q23 vss cparasitic c=10f
bsearch24 0 search24 i = 1e-3*v(step)*(v(q24) > 0.5*v(vdd) ? -1 : 1)
csearch24 search24 0 1p
rsearch24 search24 0 1e12
esp24 sp24 cmc search24 0 0.5
esn24 sn24 cmc search24 0 -0.5
rsp24 sp24 rp24 14k
rsn24 sn24 rn24 14k
sap24 op24 cp24 onarray 0 connect
san24 on24 cn24 onarray 0 connect
srp24 rp24 cp24 onsearch 0 connect
srn24 rn24 cn24 onsearch 0 connect
xcmp24 cp24 cn24 strobe q24 vdd vss gruvane_comparator
xwq24 q24 vss cparasitic c=10f
bsearch25 0 search25 i = 1e-3*v(step)*(v(q25) > 0.5*v(vdd) ? -1 : 1)
csearch25 search25 0 1p
rsearch25 search25 0 1e12
esp25 sp25 cmc search25 0 0.5
esn25 sn25 cmc search25 0 -0.5
rsp25 sp25 rp25 14k
rsn25 sn25 rn25 14k
sap25 op25 cp25 onarray 0 connect
san25 on25 cn25 onarray 0 connect
srp25 rp25 cp25 onsearch 0 connect
srn25 rn25 cn25 onsearch 0 connect
xcmp25 cp25 cn25 strobe q25 vdd vss gruvane_comparator
xwq25 q25 vss cparasitic c=10f
bsearch26 0 search26 i = 1e-3*v(step)*(v(q26) > 0.5*v(vdd) ? -1 : 1)
csearch26 search26 0 1p
rsearch26 search26 0 1e12
esp26 sp26 cmc search26 0 0.5
esn26 sn26 cmc search26 0 -0.5
rsp26 sp26 rp26 14k
rsn26 sn26 rn26 14k
sap26 op26 cp26 onarray 0 connect
san26 on26 cn26 onarray 0 connect
srp26 rp26 cp26 onsearch 0 connect
srn26 rn26 cn26 onsearch 0 connect
xcmp26 cp26 cn26 strobe q26 vdd vss gruvane_comparator
xwq26 q26 vss cparasitic c=10f
bsearch27 0 search27 i = 1e-3*v(step)*(v(q27) > 0.5*v(vdd) ? -1 : 1)
csearch27 search27 0 1p
rsearch27 search27 0 1e12
esp27 sp27 cmc search27 0 0.5
esn27 sn27 cmc search27 0 -0.5
rsp27 sp27 rp27 14k
rsn27 sn27 rn27 14k
sap27 op27 cp27 onarray 0 connect
san27 on27 cn27 onarray 0 connect
srp27 rp27 cp27 onsearch 0 connect
srn27 rn27 cn27 onsearch 0 connect
xcmp27 cp27 cn27 strobe q27 vdd vss gruvane_comparator
xwq27 q27 vss cparasitic c=10f
bsearch28 0 search28 i = 1e-3*v(step)*(v(q28) > 0.5*v(vdd) ? -1 : 1)
csearch28 search28 0 1p
rsearch28 search28 0 1e12
esp28 sp28 cmc search28 0 0.5
esn28 sn28 cmc search28 0 -0.5
rsp28 sp28 rp28 14k
rsn28 sn28 rn28 14k
sap28 op28 cp28 onarray 0 connect
san28 on28 cn28 onarray 0 connect
srp28 rp28 cp28 onsearch 0 connect
srn28 rn28 cn28 onsearch 0 connect
xcmp28 cp28 cn28 strobe q28 vdd vss gruvane_comparator
xwq28 q28 vss cparasitic c=10f
bsearch29 0 search29 i = 1e-3*v(step)*(v(q29) > 0.5*v(vdd) ? -1 : 1)
csearch29 search29 0 1p
rsearch29 search29 0 1e12
esp29 sp29 cmc search29 0 0.5
esn29 sn29 cmc search29 0 -0.5
rsp29 sp29 rp29 14k
rsn29 sn29 rn29 14k
sap29 op29 cp29 onarray 0 connect
san29 on29 cn29 onarray 0 connect
srp29 rp29 cp29 onsearch 0 connect
srn29 rn29 cn29 onsearch 0 connect
xcmp29 cp29 cn29 strobe q29 vdd vss gruvane_comparator
xwq29 q29 vss cparasitic c=10f
bsearch30 0 search30 i = 1e-3*v(step)*(v(q30) > 0.5*v(vdd) ? -1 : 1)
csearch30 search30 0 1p
rsearch30 search30 0 1e12
esp30 sp30 cmc search30 0 0.5
esn30 sn30 cmc search30 0 -0.5
rsp30 sp30 rp30 14k
rsn30 sn30 rn30 14k
sap30 op30 cp30 onarray 0 connect
san30 on30 cn30 onarray 0 connect
srp30 rp30 cp30 onsearch 0 connect
srn30 rn30 cn30 onsearch 0 connect
xcmp30 cp30 cn30 strobe q30 vdd vss gruvane_comparator
xwq30 q30 vss cparasitic c=10f
bsearch31 0 search31 i = 1e-3*v(step)*(v(q31) > 0.5*v(vdd) ? -1 : 1)
csearch31 search31 0 1p
rsearch31 search31 0 1e12
esp31 sp31 cmc search31 0 0.5
esn31 sn31 cmc search31 0 -0.5
rsp31 sp31 rp31 14k
rsn31 sn31 rn31 14k
sap31 op31 cp31 onarray 0 connect
san31 on31 cn31 onarray 0 connect
srp31 rp31 cp31 onsearch 0 connect
srn31 rn31 cn31 onsearch 0 connect
xcmp31 cp31 cn31 strobe q31 vdd vss gruvane_comparator
xwq31 q31 vss cparasitic c=10f

* latches start reset
.ic v(q1)=0
.ic v(q2)=0
.ic v(q3)=0
.ic v(q4)=0
.ic v(q5)=0
.ic v(q6)=0
.ic v(q7)=0
.ic v(q8)=0
.ic v(q9)=0
.ic v(q10)=0
.ic v(q11)=0
.ic v(q12)=0
.ic v(q13)=0
.ic v(q14)=0
.ic v(q15)=0
.ic v(q16)=0
.ic v(q17)=0
.ic v(q18)=0
.ic v(q19)=0
.ic v(q20)=0
.ic v(q21)=0
.ic v(q22)=0
.ic v(q23)=0
.ic v(q24)=0
.ic v(q25)=0
.ic v(q26)=0
.ic v(q27)=0
.ic v(q28)=0
.ic v(q29)=0
.ic v(q30)=0
.ic v(q31)=0

.control
set wr_singlescale
set wr_vecnames

* ladder and search common mode from the operating point in track
op
let vref_op = v(xbias.xcore.source)
set vref_op = "$&vref_op"
let cm_track = (v(thp) + v(thn))/2
let vtop = cm_track + 0.17
let vbot = cm_track - 0.17
alter vrt dc = vtop
alter vrb dc = vbot
let cm_out = (v(op16) + v(on16))/2
alter vcmc dc = cm_out

save v(vdd) v(vrt) v(vrb) v(cmf) v(xp) v(xn) v(strobe) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(xbias.xcore.source) v(cp1) v(cn1) v(cp2) v(cn2) v(cp3) v(cn3) v(cp4) v(cn4) v(cp5) v(cn5) v(cp6) v(cn6) v(cp7) v(cn7) v(cp8) v(cn8) v(cp9) v(cn9) v(cp10) v(cn10) v(cp11) v(cn11) v(cp12) v(cn12) v(cp13) v(cn13) v(cp14) v(cn14) v(cp15) v(cn15) v(cp16) v(cn16) v(cp17) v(cn17) v(cp18) v(cn18) v(cp19) v(cn19) v(cp20) v(cn20) v(cp21) v(cn21) v(cp22) v(cn22) v(cp23) v(cn23) v(cp24) v(cn24) v(cp25) v(cn25) v(cp26) v(cn26) v(cp27) v(cn27) v(cp28) v(cn28) v(cp29) v(cn29) v(cp30) v(cn30) v(cp31) v(cn31) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7) v(op8) v(on8) v(op9) v(on9) v(op10) v(on10) v(op11) v(on11) v(op12) v(on12) v(op13) v(on13) v(op14) v(on14) v(op15) v(on15) v(op16) v(on16) v(op17) v(on17) v(op18) v(on18) v(op19) v(on19) v(op20) v(on20) v(op21) v(on21) v(op22) v(on22) v(op23) v(on23) v(op24) v(on24) v(op25) v(on25) v(op26) v(on26) v(op27) v(on27) v(op28) v(on28) v(op29) v(on29) v(op30) v(on30) v(op31) v(on31)
tran 250p 45n
let bias_start_error_pct = 100*abs(v(xbias.xcore.source)[0]/$vref_op - 1)
echo "bias_start_error_pct = $&bias_start_error_pct"
let d15 = v(op15) - v(on15)
let d16 = v(op16) - v(on16)
let d17 = v(op17) - v(on17)
let in1 = v(cp1) - v(cn1)
let in2 = v(cp2) - v(cn2)
let in3 = v(cp3) - v(cn3)
let in4 = v(cp4) - v(cn4)
let in5 = v(cp5) - v(cn5)
let in6 = v(cp6) - v(cn6)
let in7 = v(cp7) - v(cn7)
let in8 = v(cp8) - v(cn8)
let in9 = v(cp9) - v(cn9)
let in10 = v(cp10) - v(cn10)
let in11 = v(cp11) - v(cn11)
let in12 = v(cp12) - v(cn12)
let in13 = v(cp13) - v(cn13)
let in14 = v(cp14) - v(cn14)
let in15 = v(cp15) - v(cn15)
let in16 = v(cp16) - v(cn16)
let in17 = v(cp17) - v(cn17)
let in18 = v(cp18) - v(cn18)
let in19 = v(cp19) - v(cn19)
let in20 = v(cp20) - v(cn20)
let in21 = v(cp21) - v(cn21)
let in22 = v(cp22) - v(cn22)
let in23 = v(cp23) - v(cn23)
let in24 = v(cp24) - v(cn24)
let in25 = v(cp25) - v(cn25)
let in26 = v(cp26) - v(cn26)
let in27 = v(cp27) - v(cn27)
let in28 = v(cp28) - v(cn28)
let in29 = v(cp29) - v(cn29)
let in30 = v(cp30) - v(cn30)
let in31 = v(cp31) - v(cn31)
wrdata tran.dat v(xp) v(xn) v(strobe) d15 d16 d17 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31 v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)

* held levels just before the strobes of +fs, -fs and the mid-scale sample
let half = v(vdd)[0]/2
meas tran strobe_plus when v(strobe)=$&half rise=1
let read_plus = strobe_plus - 50p
meas tran xp_plus find v(xp) at=$&read_plus
meas tran xn_plus find v(xn) at=$&read_plus
meas tran strobe_minus when v(strobe)=$&half rise=2
let read_minus = strobe_minus - 50p
meas tran xp_minus find v(xp) at=$&read_minus
meas tran xn_minus find v(xn) at=$&read_minus
meas tran strobe_probe when v(strobe)=$&half rise=3
let read_probe = strobe_probe - 50p
meas tran xp_probe find v(xp) at=$&read_probe
meas tran xn_probe find v(xn) at=$&read_probe
let span = (xp_plus - xn_plus) - (xp_minus - xn_minus)
let cm_held = (xp_probe + xn_probe)/2
let vtop = cm_held + span/4
let vbot = cm_held - span/4
set cm_held = "$&cm_held"
set vtop = "$&vtop"
set vbot = "$&vbot"

* outputs around mid-scale with the ladder of the transient, for the settled fraction
alter vcmf dc = $cm_held
alter rthp = 1e12
alter rthn = 1e12
alter rfp = 1m
alter rfn = 1m
dc vsweep -0.1 0.1 1m
let d15 = v(op15) - v(on15)
let d16 = v(op16) - v(on16)
let d17 = v(op17) - v(on17)
wrdata probe.dat d15 d16 d17

* ladder from the held span, array forced around the held common mode
alter vrt dc = $vtop
alter vrb dc = $vbot
dc vsweep -0.38 0.38 2m
let d1 = v(op1) - v(on1)
let d2 = v(op2) - v(on2)
let d3 = v(op3) - v(on3)
let d4 = v(op4) - v(on4)
let d5 = v(op5) - v(on5)
let d6 = v(op6) - v(on6)
let d7 = v(op7) - v(on7)
let d8 = v(op8) - v(on8)
let d9 = v(op9) - v(on9)
let d10 = v(op10) - v(on10)
let d11 = v(op11) - v(on11)
let d12 = v(op12) - v(on12)
let d13 = v(op13) - v(on13)
let d14 = v(op14) - v(on14)
let d15 = v(op15) - v(on15)
let d16 = v(op16) - v(on16)
let d17 = v(op17) - v(on17)
let d18 = v(op18) - v(on18)
let d19 = v(op19) - v(on19)
let d20 = v(op20) - v(on20)
let d21 = v(op21) - v(on21)
let d22 = v(op22) - v(on22)
let d23 = v(op23) - v(on23)
let d24 = v(op24) - v(on24)
let d25 = v(op25) - v(on25)
let d26 = v(op26) - v(on26)
let d27 = v(op27) - v(on27)
let d28 = v(op28) - v(on28)
let d29 = v(op29) - v(on29)
let d30 = v(op30) - v(on30)
let d31 = v(op31) - v(on31)
wrdata sweep.dat v(vrt) v(vrb) v(cmf) d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
.endc

.end
