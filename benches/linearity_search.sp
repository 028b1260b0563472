* linearity, second pass: a successive approximation of each comparator's offset over 6 strobes,
* through the array's output impedance (2.7 kohm at the odd outputs, 6.7 kohm at the
* interpolated ones, 40 fF a side) at the array's output common mode
* (cmout, from the first pass)
.param period=4n tedge0=2n

.option klu

* 1e12 ohm from every node gives the latches a dc path, without which the operating point of one
* mismatch draw at slow_cold failed on a singular matrix in the clock block
.option rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
xbias pbias nbias vdd vss gruvane_bias

* clock, 50 ps edges into 50 ohm, with the loads of the track-and-hold and the array
vclk clk_src 0 pulse(0 {vdd} {tedge0 - 25p} 50p 50p {period/2 - 50p} {period})
rclk clk_src clk 50
xclock clk trk trk_b hld eq strobe clk_enc pbias nbias vdd vss gruvane_clock
ctrk trk 0 80f
ctrkb trk_b 0 50f
chld hld 0 10f
* 51 equalisers of 2/0.13 um on both stages and their wiring along the rows
ceq eq 0 350f
cenc clk_enc 0 10f

* search steps of 16, 8, 4, 2 and 1 mV against the sign of each decision, applied 3 ns after the clock
* edge once the decision is latched: 1e-3 v(step) amperes for 0.5 ns into 1 pF
vcmc cmc 0 {cmout}
vstep step 0 pwl(0 0
+ {tedge0 + 0*period + 3n} 0 {tedge0 + 0*period + 3n + 20p} 32m {tedge0 + 0*period + 3n + 500p} 32m {tedge0 + 0*period + 3n + 520p} 0
+ {tedge0 + 1*period + 3n} 0 {tedge0 + 1*period + 3n + 20p} 16m {tedge0 + 1*period + 3n + 500p} 16m {tedge0 + 1*period + 3n + 520p} 0
+ {tedge0 + 2*period + 3n} 0 {tedge0 + 2*period + 3n + 20p} 8m {tedge0 + 2*period + 3n + 500p} 8m {tedge0 + 2*period + 3n + 520p} 0
+ {tedge0 + 3*period + 3n} 0 {tedge0 + 3*period + 3n + 20p} 4m {tedge0 + 3*period + 3n + 500p} 4m {tedge0 + 3*period + 3n + 520p} 0
+ {tedge0 + 4*period + 3n} 0 {tedge0 + 4*period + 3n + 20p} 2m {tedge0 + 4*period + 3n + 500p} 2m {tedge0 + 4*period + 3n + 520p} 0)
bsearch1 0 search1 i = 1e-3*v(step)*(v(q1) > 0.5*v(vdd) ? -1 : 1)
csearch1 search1 0 1p
rsearch1 search1 0 1e12
esp1 sp1 cmc search1 0 0.5
esn1 sn1 cmc search1 0 -0.5
rsp1 sp1 cp1 2.7k
rsn1 sn1 cn1 2.7k
cop1 cp1 vss 40f
con1 cn1 vss 40f
xcmp1 cp1 cn1 strobe q1 vdd vss gruvane_comparator
xwq1 q1 vss cparasitic c=10f
bsearch2 0 search2 i = 1e-3*v(step)*(v(q2) > 0.5*v(vdd) ? -1 : 1)
csearch2 search2 0 1p
rsearch2 search2 0 1e12
esp2 sp2 cmc search2 0 0.5
esn2 sn2 cmc search2 0 -0.5
rsp2 sp2 cp2 6.7k
rsn2 sn2 cn2 6.7k
cop2 cp2 vss 40f
con2 cn2 vss 40f
xcmp2 cp2 cn2 strobe q2 vdd vss gruvane_comparator
xwq2 q2 vss cparasitic c=10f
bsearch3 0 search3 i = 1e-3*v(step)*(v(q3) > 0.5*v(vdd) ? -1 : 1)
csearch3 search3 0 1p
rsearch3 search3 0 1e12
esp3 sp3 cmc search3 0 0.5
esn3 sn3 cmc search3 0 -0.5
rsp3 sp3 cp3 2.7k
rsn3 sn3 cn3 2.7k
cop3 cp3 vss 40f
con3 cn3 vss 40f
xcmp3 cp3 cn3 strobe q3 vdd vss gruvane_comparator
xwq3 q3 vss cparasitic c=10f
bsearch4 0 search4 i = 1e-3*v(step)*(v(q4) > 0.5*v(vdd) ? -1 : 1)
csearch4 search4 0 1p
rsearch4 search4 0 1e12
esp4 sp4 cmc search4 0 0.5
esn4 sn4 cmc search4 0 -0.5
rsp4 sp4 cp4 6.7k
rsn4 sn4 cn4 6.7k
cop4 cp4 vss 40f
con4 cn4 vss 40f
xcmp4 cp4 cn4 strobe q4 vdd vss gruvane_comparator
xwq4 q4 vss cparasitic c=10f
bsearch5 0 search5 i = 1e-3*v(step)*(v(q5) > 0.5*v(vdd) ? -1 : 1)
csearch5 search5 0 1p
rsearch5 search5 0 1e12
esp5 sp5 cmc search5 0 0.5
esn5 sn5 cmc search5 0 -0.5
rsp5 sp5 cp5 2.7k
rsn5 sn5 cn5 2.7k
cop5 cp5 vss 40f
con5 cn5 vss 40f
xcmp5 cp5 cn5 strobe q5 vdd vss gruvane_comparator
xwq5 q5 vss cparasitic c=10f
bsearch6 0 search6 i = 1e-3*v(step)*(v(q6) > 0.5*v(vdd) ? -1 : 1)
csearch6 search6 0 1p
rsearch6 search6 0 1e12
esp6 sp6 cmc search6 0 0.5
esn6 sn6 cmc search6 0 -0.5
rsp6 sp6 cp6 6.7k
rsn6 sn6 cn6 6.7k
cop6 cp6 vss 40f
con6 cn6 vss 40f
xcmp6 cp6 cn6 strobe q6 vdd vss gruvane_comparator
xwq6 q6 vss cparasitic c=10f
bsearch7 0 search7 i = 1e-3*v(step)*(v(q7) > 0.5*v(vdd) ? -1 : 1)
csearch7 search7 0 1p
rsearch7 search7 0 1e12
esp7 sp7 cmc search7 0 0.5
esn7 sn7 cmc search7 0 -0.5
rsp7 sp7 cp7 2.7k
rsn7 sn7 cn7 2.7k
cop7 cp7 vss 40f
con7 cn7 vss 40f
xcmp7 cp7 cn7 strobe q7 vdd vss gruvane_comparator
xwq7 q7 vss cparasitic c=10f
bsearch8 0 search8 i = 1e-3*v(step)*(v(q8) > 0.5*v(vdd) ? -1 : 1)
csearch8 search8 0 1p
rsearch8 search8 0 1e12
esp8 sp8 cmc search8 0 0.5
esn8 sn8 cmc search8 0 -0.5
rsp8 sp8 cp8 6.7k
rsn8 sn8 cn8 6.7k
cop8 cp8 vss 40f
con8 cn8 vss 40f
xcmp8 cp8 cn8 strobe q8 vdd vss gruvane_comparator
xwq8 q8 vss cparasitic c=10f
bsearch9 0 search9 i = 1e-3*v(step)*(v(q9) > 0.5*v(vdd) ? -1 : 1)
csearch9 search9 0 1p
rsearch9 search9 0 1e12
esp9 sp9 cmc search9 0 0.5
esn9 sn9 cmc search9 0 -0.5
rsp9 sp9 cp9 2.7k
rsn9 sn9 cn9 2.7k
cop9 cp9 vss 40f
con9 cn9 vss 40f
xcmp9 cp9 cn9 strobe q9 vdd vss gruvane_comparator
xwq9 q9 vss cparasitic c=10f
bsearch10 0 search10 i = 1e-3*v(step)*(v(q10) > 0.5*v(vdd) ? -1 : 1)
csearch10 search10 0 1p
rsearch10 search10 0 1e12
esp10 sp10 cmc search10 0 0.5
esn10 sn10 cmc search10 0 -0.5
rsp10 sp10 cp10 6.7k
rsn10 sn10 cn10 6.7k
cop10 cp10 vss 40f
con10 cn10 vss 40f
xcmp10 cp10 cn10 strobe q10 vdd vss gruvane_comparator
xwq10 q10 vss cparasitic c=10f
bsearch11 0 search11 i = 1e-3*v(step)*(v(q11) > 0.5*v(vdd) ? -1 : 1)
csearch11 search11 0 1p
rsearch11 search11 0 1e12
esp11 sp11 cmc search11 0 0.5
esn11 sn11 cmc search11 0 -0.5
rsp11 sp11 cp11 2.7k
rsn11 sn11 cn11 2.7k
cop11 cp11 vss 40f
con11 cn11 vss 40f
xcmp11 cp11 cn11 strobe q11 vdd vss gruvane_comparator
xwq11 q11 vss cparasitic c=10f
bsearch12 0 search12 i = 1e-3*v(step)*(v(q12) > 0.5*v(vdd) ? -1 : 1)
csearch12 search12 0 1p
rsearch12 search12 0 1e12
esp12 sp12 cmc search12 0 0.5
esn12 sn12 cmc search12 0 -0.5
rsp12 sp12 cp12 6.7k
rsn12 sn12 cn12 6.7k
cop12 cp12 vss 40f
con12 cn12 vss 40f
xcmp12 cp12 cn12 strobe q12 vdd vss gruvane_comparator
xwq12 q12 vss cparasitic c=10f
bsearch13 0 search13 i = 1e-3*v(step)*(v(q13) > 0.5*v(vdd) ? -1 : 1)
csearch13 search13 0 1p
rsearch13 search13 0 1e12
esp13 sp13 cmc search13 0 0.5
esn13 sn13 cmc search13 0 -0.5
rsp13 sp13 cp13 2.7k
rsn13 sn13 cn13 2.7k
cop13 cp13 vss 40f
con13 cn13 vss 40f
xcmp13 cp13 cn13 strobe q13 vdd vss gruvane_comparator
xwq13 q13 vss cparasitic c=10f
bsearch14 0 search14 i = 1e-3*v(step)*(v(q14) > 0.5*v(vdd) ? -1 : 1)
csearch14 search14 0 1p
rsearch14 search14 0 1e12
esp14 sp14 cmc search14 0 0.5
esn14 sn14 cmc search14 0 -0.5
rsp14 sp14 cp14 6.7k
rsn14 sn14 cn14 6.7k
cop14 cp14 vss 40f
con14 cn14 vss 40f
xcmp14 cp14 cn14 strobe q14 vdd vss gruvane_comparator
xwq14 q14 vss cparasitic c=10f
bsearch15 0 search15 i = 1e-3*v(step)*(v(q15) > 0.5*v(vdd) ? -1 : 1)
csearch15 search15 0 1p
rsearch15 search15 0 1e12
esp15 sp15 cmc search15 0 0.5
esn15 sn15 cmc search15 0 -0.5
rsp15 sp15 cp15 2.7k
rsn15 sn15 cn15 2.7k
cop15 cp15 vss 40f
con15 cn15 vss 40f
xcmp15 cp15 cn15 strobe q15 vdd vss gruvane_comparator
xwq15 q15 vss cparasitic c=10f
bsearch16 0 search16 i = 1e-3*v(step)*(v(q16) > 0.5*v(vdd) ? -1 : 1)
csearch16 search16 0 1p
rsearch16 search16 0 1e12
esp16 sp16 cmc search16 0 0.5
esn16 sn16 cmc search16 0 -0.5
rsp16 sp16 cp16 6.7k
rsn16 sn16 cn16 6.7k
cop16 cp16 vss 40f
con16 cn16 vss 40f
xcmp16 cp16 cn16 strobe q16 vdd vss gruvane_comparator
xwq16 q16 vss cparasitic c=10f
bsearch17 0 search17 i = 1e-3*v(step)*(v(q17) > 0.5*v(vdd) ? -1 : 1)
csearch17 search17 0 1p
rsearch17 search17 0 1e12
esp17 sp17 cmc search17 0 0.5
esn17 sn17 cmc search17 0 -0.5
rsp17 sp17 cp17 2.7k
rsn17 sn17 cn17 2.7k
cop17 cp17 vss 40f
con17 cn17 vss 40f
xcmp17 cp17 cn17 strobe q17 vdd vss gruvane_comparator
xwq17 q17 vss cparasitic c=10f
bsearch18 0 search18 i = 1e-3*v(step)*(v(q18) > 0.5*v(vdd) ? -1 : 1)
csearch18 search18 0 1p
rsearch18 search18 0 1e12
esp18 sp18 cmc search18 0 0.5
esn18 sn18 cmc search18 0 -0.5
rsp18 sp18 cp18 6.7k
rsn18 sn18 cn18 6.7k
cop18 cp18 vss 40f
con18 cn18 vss 40f
xcmp18 cp18 cn18 strobe q18 vdd vss gruvane_comparator
xwq18 q18 vss cparasitic c=10f
bsearch19 0 search19 i = 1e-3*v(step)*(v(q19) > 0.5*v(vdd) ? -1 : 1)
csearch19 search19 0 1p
rsearch19 search19 0 1e12
esp19 sp19 cmc search19 0 0.5
esn19 sn19 cmc search19 0 -0.5
rsp19 sp19 cp19 2.7k
rsn19 sn19 cn19 2.7k
cop19 cp19 vss 40f
con19 cn19 vss 40f
xcmp19 cp19 cn19 strobe q19 vdd vss gruvane_comparator
xwq19 q19 vss cparasitic c=10f
bsearch20 0 search20 i = 1e-3*v(step)*(v(q20) > 0.5*v(vdd) ? -1 : 1)
csearch20 search20 0 1p
rsearch20 search20 0 1e12
esp20 sp20 cmc search20 0 0.5
esn20 sn20 cmc search20 0 -0.5
rsp20 sp20 cp20 6.7k
rsn20 sn20 cn20 6.7k
cop20 cp20 vss 40f
con20 cn20 vss 40f
xcmp20 cp20 cn20 strobe q20 vdd vss gruvane_comparator
xwq20 q20 vss cparasitic c=10f
bsearch21 0 search21 i = 1e-3*v(step)*(v(q21) > 0.5*v(vdd) ? -1 : 1)
csearch21 search21 0 1p
rsearch21 search21 0 1e12
esp21 sp21 cmc search21 0 0.5
esn21 sn21 cmc search21 0 -0.5
rsp21 sp21 cp21 2.7k
rsn21 sn21 cn21 2.7k
cop21 cp21 vss 40f
con21 cn21 vss 40f
xcmp21 cp21 cn21 strobe q21 vdd vss gruvane_comparator
xwq21 q21 vss cparasitic c=10f
bsearch22 0 search22 i = 1e-3*v(step)*(v(q22) > 0.5*v(vdd) ? -1 : 1)
csearch22 search22 0 1p
rsearch22 search22 0 1e12
esp22 sp22 cmc search22 0 0.5
esn22 sn22 cmc search22 0 -0.5
rsp22 sp22 cp22 6.7k
rsn22 sn22 cn22 6.7k
cop22 cp22 vss 40f
con22 cn22 vss 40f
xcmp22 cp22 cn22 strobe q22 vdd vss gruvane_comparator
xwq22 q22 vss cparasitic c=10f
bsearch23 0 search23 i = 1e-3*v(step)*(v(q23) > 0.5*v(vdd) ? -1 : 1)
csearch23 search23 0 1p
rsearch23 search23 0 1e12
esp23 sp23 cmc search23 0 0.5
esn23 sn23 cmc search23 0 -0.5
rsp23 sp23 cp23 2.7k
rsn23 sn23 cn23 2.7k
cop23 cp23 vss 40f
con23 cn23 vss 40f
xcmp23 cp23 cn23 strobe q23 vdd vss gruvane_comparator
xwq23 q23 vss cparasitic c=10f
bsearch24 0 search24 i = 1e-3*v(step)*(v(q24) > 0.5*v(vdd) ? -1 : 1)
csearch24 search24 0 1p
rsearch24 search24 0 1e12
esp24 sp24 cmc search24 0 0.5
esn24 sn24 cmc search24 0 -0.5
rsp24 sp24 cp24 6.7k
rsn24 sn24 cn24 6.7k
cop24 cp24 vss 40f
con24 cn24 vss 40f
xcmp24 cp24 cn24 strobe q24 vdd vss gruvane_comparator
xwq24 q24 vss cparasitic c=10f
bsearch25 0 search25 i = 1e-3*v(step)*(v(q25) > 0.5*v(vdd) ? -1 : 1)
csearch25 search25 0 1p
rsearch25 search25 0 1e12
esp25 sp25 cmc search25 0 0.5
esn25 sn25 cmc search25 0 -0.5
rsp25 sp25 cp25 2.7k
rsn25 sn25 cn25 2.7k
cop25 cp25 vss 40f
con25 cn25 vss 40f
xcmp25 cp25 cn25 strobe q25 vdd vss gruvane_comparator
xwq25 q25 vss cparasitic c=10f
bsearch26 0 search26 i = 1e-3*v(step)*(v(q26) > 0.5*v(vdd) ? -1 : 1)
csearch26 search26 0 1p
rsearch26 search26 0 1e12
esp26 sp26 cmc search26 0 0.5
esn26 sn26 cmc search26 0 -0.5
rsp26 sp26 cp26 6.7k
rsn26 sn26 cn26 6.7k
cop26 cp26 vss 40f
con26 cn26 vss 40f
xcmp26 cp26 cn26 strobe q26 vdd vss gruvane_comparator
xwq26 q26 vss cparasitic c=10f
bsearch27 0 search27 i = 1e-3*v(step)*(v(q27) > 0.5*v(vdd) ? -1 : 1)
csearch27 search27 0 1p
rsearch27 search27 0 1e12
esp27 sp27 cmc search27 0 0.5
esn27 sn27 cmc search27 0 -0.5
rsp27 sp27 cp27 2.7k
rsn27 sn27 cn27 2.7k
cop27 cp27 vss 40f
con27 cn27 vss 40f
xcmp27 cp27 cn27 strobe q27 vdd vss gruvane_comparator
xwq27 q27 vss cparasitic c=10f
bsearch28 0 search28 i = 1e-3*v(step)*(v(q28) > 0.5*v(vdd) ? -1 : 1)
csearch28 search28 0 1p
rsearch28 search28 0 1e12
esp28 sp28 cmc search28 0 0.5
esn28 sn28 cmc search28 0 -0.5
rsp28 sp28 cp28 6.7k
rsn28 sn28 cn28 6.7k
cop28 cp28 vss 40f
con28 cn28 vss 40f
xcmp28 cp28 cn28 strobe q28 vdd vss gruvane_comparator
xwq28 q28 vss cparasitic c=10f
bsearch29 0 search29 i = 1e-3*v(step)*(v(q29) > 0.5*v(vdd) ? -1 : 1)
csearch29 search29 0 1p
rsearch29 search29 0 1e12
esp29 sp29 cmc search29 0 0.5
esn29 sn29 cmc search29 0 -0.5
rsp29 sp29 cp29 2.7k
rsn29 sn29 cn29 2.7k
cop29 cp29 vss 40f
con29 cn29 vss 40f
xcmp29 cp29 cn29 strobe q29 vdd vss gruvane_comparator
xwq29 q29 vss cparasitic c=10f
bsearch30 0 search30 i = 1e-3*v(step)*(v(q30) > 0.5*v(vdd) ? -1 : 1)
csearch30 search30 0 1p
rsearch30 search30 0 1e12
esp30 sp30 cmc search30 0 0.5
esn30 sn30 cmc search30 0 -0.5
rsp30 sp30 cp30 6.7k
rsn30 sn30 cn30 6.7k
cop30 cp30 vss 40f
con30 cn30 vss 40f
xcmp30 cp30 cn30 strobe q30 vdd vss gruvane_comparator
xwq30 q30 vss cparasitic c=10f
bsearch31 0 search31 i = 1e-3*v(step)*(v(q31) > 0.5*v(vdd) ? -1 : 1)
csearch31 search31 0 1p
rsearch31 search31 0 1e12
esp31 sp31 cmc search31 0 0.5
esn31 sn31 cmc search31 0 -0.5
rsp31 sp31 cp31 2.7k
rsn31 sn31 cn31 2.7k
cop31 cp31 vss 40f
con31 cn31 vss 40f
xcmp31 cp31 cn31 strobe q31 vdd vss gruvane_comparator
xwq31 q31 vss cparasitic c=10f

* latches start reset, both sides, so that the nand stack of a mismatched latch has no
* floating node in the operating point (a slow_cold seed fell back to a transient one)
.ic v(xcmp1.qb)={vdd}
.ic v(xcmp2.qb)={vdd}
.ic v(xcmp3.qb)={vdd}
.ic v(xcmp4.qb)={vdd}
.ic v(xcmp5.qb)={vdd}
.ic v(xcmp6.qb)={vdd}
.ic v(xcmp7.qb)={vdd}
.ic v(xcmp8.qb)={vdd}
.ic v(xcmp9.qb)={vdd}
.ic v(xcmp10.qb)={vdd}
.ic v(xcmp11.qb)={vdd}
.ic v(xcmp12.qb)={vdd}
.ic v(xcmp13.qb)={vdd}
.ic v(xcmp14.qb)={vdd}
.ic v(xcmp15.qb)={vdd}
.ic v(xcmp16.qb)={vdd}
.ic v(xcmp17.qb)={vdd}
.ic v(xcmp18.qb)={vdd}
.ic v(xcmp19.qb)={vdd}
.ic v(xcmp20.qb)={vdd}
.ic v(xcmp21.qb)={vdd}
.ic v(xcmp22.qb)={vdd}
.ic v(xcmp23.qb)={vdd}
.ic v(xcmp24.qb)={vdd}
.ic v(xcmp25.qb)={vdd}
.ic v(xcmp26.qb)={vdd}
.ic v(xcmp27.qb)={vdd}
.ic v(xcmp28.qb)={vdd}
.ic v(xcmp29.qb)={vdd}
.ic v(xcmp30.qb)={vdd}
.ic v(xcmp31.qb)={vdd}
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
op
let vref_op_v = v(xbias.xcore.source)
echo "vref_op_v = $&vref_op_v"
save v(strobe) v(xbias.xcore.source) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(cp1) v(cn1) v(cp2) v(cn2) v(cp3) v(cn3) v(cp4) v(cn4) v(cp5) v(cn5) v(cp6) v(cn6) v(cp7) v(cn7) v(cp8) v(cn8) v(cp9) v(cn9) v(cp10) v(cn10) v(cp11) v(cn11) v(cp12) v(cn12) v(cp13) v(cn13) v(cp14) v(cn14) v(cp15) v(cn15) v(cp16) v(cn16) v(cp17) v(cn17) v(cp18) v(cn18) v(cp19) v(cn19) v(cp20) v(cn20) v(cp21) v(cn21) v(cp22) v(cn22) v(cp23) v(cn23) v(cp24) v(cn24) v(cp25) v(cn25) v(cp26) v(cn26) v(cp27) v(cn27) v(cp28) v(cn28) v(cp29) v(cn29) v(cp30) v(cn30) v(cp31) v(cn31)
tran 250p 28n
let vref_first_v = v(xbias.xcore.source)[0]
echo "vref_first_v = $&vref_first_v"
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
wrdata search.dat v(strobe) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
.endc
