gruvane cin: differential array input capacitance at mid-scale

.param vcm_in=0.75

* klu and reltol 1e-3 for the short transient that finds the held common mode
.option klu reltol=1e-3

* the extracted array leaves a floating body node at every resistor unit, which the netlist ties
* down through 1e15 ohm only; 1e12 ohm from every node keeps the matrix well conditioned
.option rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0

xbias pbias nbias vdd vss gruvane_bias

* held common mode at mid-scale, from the t/h on its own clock with an array of the same kind as its
* load, on the same ladder
vclk clk_src 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclk clk_src clk 50
xclock clk trk trk_b hld eq strobe clk_enc pbias nbias vdd vss gruvane_clock
cenc clk_enc 0 10f
cstrobe strobe 0 300f
vinp inp_src 0 {vcm_in}
vinn inn_src 0 {vcm_in}
rinp inp_src inp 50
rinn inn_src inn 50
xth inp inn thp thn trk trk_b hld vdd vss nbias gruvane_th
xload thp thn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 lp15 lp16 lp17 lp18 lp19 lp20 lp21 lp22 lp23 lp24 lp25 lp26 lp27 lp28 lp29 lp30 lp31 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 ln15 ln16 ln17 ln18 ln19 ln20 ln21 ln22 ln23 ln24 ln25 ln26 ln27 ln28 ln29 ln30 ln31
+ eq pbias nbias vdd vss gruvane_array

* ladder, span from the levels, centred at the common mode
vrt vrt_src 0 0.53
rrt vrt_src vrt 5
vrb vrb_src 0 0.19
rrb vrb_src vrb 5
xladder vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 gruvane_ladder

* array, driven differentially; equalisers open, as in hold, where the outputs carry gain and the
* gate-drain capacitance its full miller factor
vxp xp 0 dc 0.36 ac 0.5
vxn xn 0 dc 0.36 ac 0.5 180
xarray xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22
+ op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13
+ on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 vss pbias
+ nbias vdd vss gruvane_array

* comparators in reset, as before a strobe
vreset reset 0 0
xcmp1 op1 on1 reset q1 vdd vss gruvane_comparator
xwq1 q1 vss cparasitic c=10f
xcmp2 op2 on2 reset q2 vdd vss gruvane_comparator
xwq2 q2 vss cparasitic c=10f
xcmp3 op3 on3 reset q3 vdd vss gruvane_comparator
xwq3 q3 vss cparasitic c=10f
xcmp4 op4 on4 reset q4 vdd vss gruvane_comparator
xwq4 q4 vss cparasitic c=10f
xcmp5 op5 on5 reset q5 vdd vss gruvane_comparator
xwq5 q5 vss cparasitic c=10f
xcmp6 op6 on6 reset q6 vdd vss gruvane_comparator
xwq6 q6 vss cparasitic c=10f
xcmp7 op7 on7 reset q7 vdd vss gruvane_comparator
xwq7 q7 vss cparasitic c=10f
xcmp8 op8 on8 reset q8 vdd vss gruvane_comparator
xwq8 q8 vss cparasitic c=10f
xcmp9 op9 on9 reset q9 vdd vss gruvane_comparator
xwq9 q9 vss cparasitic c=10f
xcmp10 op10 on10 reset q10 vdd vss gruvane_comparator
xwq10 q10 vss cparasitic c=10f
xcmp11 op11 on11 reset q11 vdd vss gruvane_comparator
xwq11 q11 vss cparasitic c=10f
xcmp12 op12 on12 reset q12 vdd vss gruvane_comparator
xwq12 q12 vss cparasitic c=10f
xcmp13 op13 on13 reset q13 vdd vss gruvane_comparator
xwq13 q13 vss cparasitic c=10f
xcmp14 op14 on14 reset q14 vdd vss gruvane_comparator
xwq14 q14 vss cparasitic c=10f
xcmp15 op15 on15 reset q15 vdd vss gruvane_comparator
xwq15 q15 vss cparasitic c=10f
xcmp16 op16 on16 reset q16 vdd vss gruvane_comparator
xwq16 q16 vss cparasitic c=10f
xcmp17 op17 on17 reset q17 vdd vss gruvane_comparator
xwq17 q17 vss cparasitic c=10f
xcmp18 op18 on18 reset q18 vdd vss gruvane_comparator
xwq18 q18 vss cparasitic c=10f
xcmp19 op19 on19 reset q19 vdd vss gruvane_comparator
xwq19 q19 vss cparasitic c=10f
xcmp20 op20 on20 reset q20 vdd vss gruvane_comparator
xwq20 q20 vss cparasitic c=10f
xcmp21 op21 on21 reset q21 vdd vss gruvane_comparator
xwq21 q21 vss cparasitic c=10f
xcmp22 op22 on22 reset q22 vdd vss gruvane_comparator
xwq22 q22 vss cparasitic c=10f
xcmp23 op23 on23 reset q23 vdd vss gruvane_comparator
xwq23 q23 vss cparasitic c=10f
xcmp24 op24 on24 reset q24 vdd vss gruvane_comparator
xwq24 q24 vss cparasitic c=10f
xcmp25 op25 on25 reset q25 vdd vss gruvane_comparator
xwq25 q25 vss cparasitic c=10f
xcmp26 op26 on26 reset q26 vdd vss gruvane_comparator
xwq26 q26 vss cparasitic c=10f
xcmp27 op27 on27 reset q27 vdd vss gruvane_comparator
xwq27 q27 vss cparasitic c=10f
xcmp28 op28 on28 reset q28 vdd vss gruvane_comparator
xwq28 q28 vss cparasitic c=10f
xcmp29 op29 on29 reset q29 vdd vss gruvane_comparator
xwq29 q29 vss cparasitic c=10f
xcmp30 op30 on30 reset q30 vdd vss gruvane_comparator
xwq30 q30 vss cparasitic c=10f
xcmp31 op31 on31 reset q31 vdd vss gruvane_comparator
xwq31 q31 vss cparasitic c=10f
.nodeset v(q1)=0
.nodeset v(q2)=0
.nodeset v(q3)=0
.nodeset v(q4)=0
.nodeset v(q5)=0
.nodeset v(q6)=0
.nodeset v(q7)=0
.nodeset v(q8)=0
.nodeset v(q9)=0
.nodeset v(q10)=0
.nodeset v(q11)=0
.nodeset v(q12)=0
.nodeset v(q13)=0
.nodeset v(q14)=0
.nodeset v(q15)=0
.nodeset v(q16)=0
.nodeset v(q17)=0
.nodeset v(q18)=0
.nodeset v(q19)=0
.nodeset v(q20)=0
.nodeset v(q21)=0
.nodeset v(q22)=0
.nodeset v(q23)=0
.nodeset v(q24)=0
.nodeset v(q25)=0
.nodeset v(q26)=0
.nodeset v(q27)=0
.nodeset v(q28)=0
.nodeset v(q29)=0
.nodeset v(q30)=0
.nodeset v(q31)=0

.control
op
let vref_op = v(xbias.xcore.source)
set vref_op = "$&vref_op"
let vcm_track = (v(thp) + v(thn))/2
let vtop = vcm_track + 0.17
let vbot = vcm_track - 0.17
alter vrt dc = vtop
alter vrb dc = vbot

* held common mode just before the second strobe
save v(vdd) v(thp) v(thn) v(strobe) i(vxp) v(xbias.xcore.source)
tran 25p 8n
let bias_start_error_pct = 100*abs(v(xbias.xcore.source)[0]/$vref_op - 1)
echo "bias_start_error_pct = $&bias_start_error_pct"
let half = v(vdd)[0]/2
meas tran strobe_second when v(strobe)=$&half rise=2
let read_time = strobe_second - 50p
meas tran held_p find v(thp) at=$&read_time
meas tran held_n find v(thn) at=$&read_time
let vcm = (held_p + held_n)/2
let vtop = vcm + 0.17
let vbot = vcm - 0.17
echo "cm_v = $&vcm"
set vcm = "$&vcm"
set vtop = "$&vtop"
set vbot = "$&vbot"

* array under test at that common mode, ladder centred there
alter vxp dc = $vcm
alter vxn dc = $vcm
alter vrt dc = $vtop
alter vrb dc = $vbot
ac lin 1 125meg 125meg
let cin = -imag(i(vxp))/(2*pi*125e6*0.5)*1e15
echo "cin_ff = $&cin"
.endc

.end
