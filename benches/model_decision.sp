* model, decision pass: decision times of the 31 comparators on the strobe tree for two small inputs,
* large on comparators 1 to 15 and small on 16 to 31, at the array's output common mode cmout, through
* 6.7 kohm and 40 fF a side, the array's highest output resistance (an interpolated output)

* klu, the solver of the other benches, with the same tolerances
.option klu

* 1e12 ohm from every node gives the latches a dc path, as in the offset search
.option rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
xbias pbias nbias vdd vss gruvane_bias

* clock from 50 ohm with 50 ps edges, rising at 2 ns, with the loads of the T/H and the array
vclk clk_src 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclk clk_src clk 50
xclock clk trk trk_b hld eq strobe clk_enc pbias nbias vdd vss gruvane_clock
ctrk trk 0 80f
ctrkb trk_b 0 50f
chld hld 0 10f
* 51 equalisers of 2/0.13 um on both stages and their wiring along the rows
ceq eq 0 350f
cenc clk_enc 0 10f

vcmc cmc 0 {cmout}
vlarge large 0 {large}
vsmall small 0 {small}
ep1 sp_large cmc large 0 0.5
en1 sn_large cmc large 0 -0.5
ep2 sp_small cmc small 0 0.5
en2 sn_small cmc small 0 -0.5

rp1 sp_large cp1 6.7k
rn1 sn_large cn1 6.7k
cp1 cp1 vss 40f
cn1 cn1 vss 40f
xcmp1 cp1 cn1 strobe q1 vdd vss gruvane_comparator
xwq1 q1 vss cparasitic c=10f
rp2 sp_large cp2 6.7k
rn2 sn_large cn2 6.7k
cp2 cp2 vss 40f
cn2 cn2 vss 40f
xcmp2 cp2 cn2 strobe q2 vdd vss gruvane_comparator
xwq2 q2 vss cparasitic c=10f
rp3 sp_large cp3 6.7k
rn3 sn_large cn3 6.7k
cp3 cp3 vss 40f
cn3 cn3 vss 40f
xcmp3 cp3 cn3 strobe q3 vdd vss gruvane_comparator
xwq3 q3 vss cparasitic c=10f
rp4 sp_large cp4 6.7k
rn4 sn_large cn4 6.7k
cp4 cp4 vss 40f
cn4 cn4 vss 40f
xcmp4 cp4 cn4 strobe q4 vdd vss gruvane_comparator
xwq4 q4 vss cparasitic c=10f
rp5 sp_large cp5 6.7k
rn5 sn_large cn5 6.7k
cp5 cp5 vss 40f
cn5 cn5 vss 40f
xcmp5 cp5 cn5 strobe q5 vdd vss gruvane_comparator
xwq5 q5 vss cparasitic c=10f
rp6 sp_large cp6 6.7k
rn6 sn_large cn6 6.7k
cp6 cp6 vss 40f
cn6 cn6 vss 40f
xcmp6 cp6 cn6 strobe q6 vdd vss gruvane_comparator
xwq6 q6 vss cparasitic c=10f
rp7 sp_large cp7 6.7k
rn7 sn_large cn7 6.7k
cp7 cp7 vss 40f
cn7 cn7 vss 40f
xcmp7 cp7 cn7 strobe q7 vdd vss gruvane_comparator
xwq7 q7 vss cparasitic c=10f
rp8 sp_large cp8 6.7k
rn8 sn_large cn8 6.7k
cp8 cp8 vss 40f
cn8 cn8 vss 40f
xcmp8 cp8 cn8 strobe q8 vdd vss gruvane_comparator
xwq8 q8 vss cparasitic c=10f
rp9 sp_large cp9 6.7k
rn9 sn_large cn9 6.7k
cp9 cp9 vss 40f
cn9 cn9 vss 40f
xcmp9 cp9 cn9 strobe q9 vdd vss gruvane_comparator
xwq9 q9 vss cparasitic c=10f
rp10 sp_large cp10 6.7k
rn10 sn_large cn10 6.7k
cp10 cp10 vss 40f
cn10 cn10 vss 40f
xcmp10 cp10 cn10 strobe q10 vdd vss gruvane_comparator
xwq10 q10 vss cparasitic c=10f
rp11 sp_large cp11 6.7k
rn11 sn_large cn11 6.7k
cp11 cp11 vss 40f
cn11 cn11 vss 40f
xcmp11 cp11 cn11 strobe q11 vdd vss gruvane_comparator
xwq11 q11 vss cparasitic c=10f
rp12 sp_large cp12 6.7k
rn12 sn_large cn12 6.7k
cp12 cp12 vss 40f
cn12 cn12 vss 40f
xcmp12 cp12 cn12 strobe q12 vdd vss gruvane_comparator
xwq12 q12 vss cparasitic c=10f
rp13 sp_large cp13 6.7k
rn13 sn_large cn13 6.7k
cp13 cp13 vss 40f
cn13 cn13 vss 40f
xcmp13 cp13 cn13 strobe q13 vdd vss gruvane_comparator
xwq13 q13 vss cparasitic c=10f
rp14 sp_large cp14 6.7k
rn14 sn_large cn14 6.7k
cp14 cp14 vss 40f
cn14 cn14 vss 40f
xcmp14 cp14 cn14 strobe q14 vdd vss gruvane_comparator
xwq14 q14 vss cparasitic c=10f
rp15 sp_large cp15 6.7k
rn15 sn_large cn15 6.7k
cp15 cp15 vss 40f
cn15 cn15 vss 40f
xcmp15 cp15 cn15 strobe q15 vdd vss gruvane_comparator
xwq15 q15 vss cparasitic c=10f
rp16 sp_small cp16 6.7k
rn16 sn_small cn16 6.7k
cp16 cp16 vss 40f
cn16 cn16 vss 40f
xcmp16 cp16 cn16 strobe q16 vdd vss gruvane_comparator
xwq16 q16 vss cparasitic c=10f
rp17 sp_small cp17 6.7k
rn17 sn_small cn17 6.7k
cp17 cp17 vss 40f
cn17 cn17 vss 40f
xcmp17 cp17 cn17 strobe q17 vdd vss gruvane_comparator
xwq17 q17 vss cparasitic c=10f
rp18 sp_small cp18 6.7k
rn18 sn_small cn18 6.7k
cp18 cp18 vss 40f
cn18 cn18 vss 40f
xcmp18 cp18 cn18 strobe q18 vdd vss gruvane_comparator
xwq18 q18 vss cparasitic c=10f
rp19 sp_small cp19 6.7k
rn19 sn_small cn19 6.7k
cp19 cp19 vss 40f
cn19 cn19 vss 40f
xcmp19 cp19 cn19 strobe q19 vdd vss gruvane_comparator
xwq19 q19 vss cparasitic c=10f
rp20 sp_small cp20 6.7k
rn20 sn_small cn20 6.7k
cp20 cp20 vss 40f
cn20 cn20 vss 40f
xcmp20 cp20 cn20 strobe q20 vdd vss gruvane_comparator
xwq20 q20 vss cparasitic c=10f
rp21 sp_small cp21 6.7k
rn21 sn_small cn21 6.7k
cp21 cp21 vss 40f
cn21 cn21 vss 40f
xcmp21 cp21 cn21 strobe q21 vdd vss gruvane_comparator
xwq21 q21 vss cparasitic c=10f
rp22 sp_small cp22 6.7k
rn22 sn_small cn22 6.7k
cp22 cp22 vss 40f
cn22 cn22 vss 40f
xcmp22 cp22 cn22 strobe q22 vdd vss gruvane_comparator
xwq22 q22 vss cparasitic c=10f
rp23 sp_small cp23 6.7k
rn23 sn_small cn23 6.7k
cp23 cp23 vss 40f
cn23 cn23 vss 40f
xcmp23 cp23 cn23 strobe q23 vdd vss gruvane_comparator
xwq23 q23 vss cparasitic c=10f
rp24 sp_small cp24 6.7k
rn24 sn_small cn24 6.7k
cp24 cp24 vss 40f
cn24 cn24 vss 40f
xcmp24 cp24 cn24 strobe q24 vdd vss gruvane_comparator
xwq24 q24 vss cparasitic c=10f
rp25 sp_small cp25 6.7k
rn25 sn_small cn25 6.7k
cp25 cp25 vss 40f
cn25 cn25 vss 40f
xcmp25 cp25 cn25 strobe q25 vdd vss gruvane_comparator
xwq25 q25 vss cparasitic c=10f
rp26 sp_small cp26 6.7k
rn26 sn_small cn26 6.7k
cp26 cp26 vss 40f
cn26 cn26 vss 40f
xcmp26 cp26 cn26 strobe q26 vdd vss gruvane_comparator
xwq26 q26 vss cparasitic c=10f
rp27 sp_small cp27 6.7k
rn27 sn_small cn27 6.7k
cp27 cp27 vss 40f
cn27 cn27 vss 40f
xcmp27 cp27 cn27 strobe q27 vdd vss gruvane_comparator
xwq27 q27 vss cparasitic c=10f
rp28 sp_small cp28 6.7k
rn28 sn_small cn28 6.7k
cp28 cp28 vss 40f
cn28 cn28 vss 40f
xcmp28 cp28 cn28 strobe q28 vdd vss gruvane_comparator
xwq28 q28 vss cparasitic c=10f
rp29 sp_small cp29 6.7k
rn29 sn_small cn29 6.7k
cp29 cp29 vss 40f
cn29 cn29 vss 40f
xcmp29 cp29 cn29 strobe q29 vdd vss gruvane_comparator
xwq29 q29 vss cparasitic c=10f
rp30 sp_small cp30 6.7k
rn30 sn_small cn30 6.7k
cp30 cp30 vss 40f
cn30 cn30 vss 40f
xcmp30 cp30 cn30 strobe q30 vdd vss gruvane_comparator
xwq30 q30 vss cparasitic c=10f
rp31 sp_small cp31 6.7k
rn31 sn_small cn31 6.7k
cp31 cp31 vss 40f
cn31 cn31 vss 40f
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
op
let vref_op_v = v(xbias.xcore.source)
echo "vref_op_v = $&vref_op_v"
save v(strobe) v(clk_enc) v(xbias.xcore.source) v(q1) v(q31)
tran 10p 5.6n
let vref_first_v = v(xbias.xcore.source)[0]
echo "vref_first_v = $&vref_first_v"
wrdata decision.dat v(strobe) v(clk_enc) v(q1) v(q31)
.endc
