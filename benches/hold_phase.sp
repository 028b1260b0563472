gruvane hold_phase: array settling at the strobe and held-sample movement up to the latest decision

* held +fs, -2.5 LSB, -fs, +2.5 LSB at the clock edges 2, 6, 10 and 14 ns, changed at the falling edge
.param period=4n tedge0=2n vcm_in=0.75 probe=62.5m

* klu and reltol 1e-3 keep the run near a minute; 1e-3 of the held levels is under 0.02 held LSB
.option klu reltol=1e-3

* the extracted array leaves a floating body node at every resistor unit, which the netlist ties
* down through 1e15 ohm only; 1e12 ohm from every node keeps the matrix well conditioned
.option rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
xbias pbias nbias vdd vss gruvane_bias

* clock, 50 ps edges into 50 ohm
vclk clk_src 0 pulse(0 {vdd} {tedge0 - 25p} 50p 50p {period/2 - 50p} {period})
rclk clk_src clk 50
xclock clk trk trk_b hld eq strobe clk_enc pbias nbias vdd vss gruvane_clock
cenc clk_enc 0 10f

* differential input through 50 ohm a side
vdiff vd 0 pwl(0 0.4 {tedge0 + period/2} 0.4 {tedge0 + period/2 + 100p} {-probe}
+ {tedge0 + 1.5*period} {-probe} {tedge0 + 1.5*period + 100p} -0.4
+ {tedge0 + 2.5*period} -0.4 {tedge0 + 2.5*period + 100p} {probe})
bvinp vinp_src 0 v = {vcm_in} + 0.5*v(vd)
bvinn vinn_src 0 v = {vcm_in} - 0.5*v(vd)
rinp vinp_src vinp 50
rinn vinn_src vinn 50
xth vinp vinn thp thn trk trk_b hld vdd vss nbias gruvane_th

* array input, from the t/h in transient and forced for the dc reference
rthp thp xp 1m
rthn thn xn 1m
vcmf cmf 0 0.36
vsweep sweep 0 0
efp fp cmf sweep 0 0.5
efn fn cmf sweep 0 -0.5
rfp fp xp 1e12
rfn fn xn 1e12

* ladder ends through the reference's output resistance, set from the operating point
vrt vrt_src 0 0.53
rrt vrt_src vrt 5
vrb vrb_src 0 0.19
rrb vrb_src vrb 5
xladder vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 gruvane_ladder

xarray xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 eq pbias nbias vdd vss gruvane_array

* comparators as in the converter
xcmp1 op1 on1 strobe q1 vdd vss gruvane_comparator
xwq1 q1 vss cparasitic c=10f
xcmp2 op2 on2 strobe q2 vdd vss gruvane_comparator
xwq2 q2 vss cparasitic c=10f
xcmp3 op3 on3 strobe q3 vdd vss gruvane_comparator
xwq3 q3 vss cparasitic c=10f
xcmp4 op4 on4 strobe q4 vdd vss gruvane_comparator
xwq4 q4 vss cparasitic c=10f
xcmp5 op5 on5 strobe q5 vdd vss gruvane_comparator
xwq5 q5 vss cparasitic c=10f
xcmp6 op6 on6 strobe q6 vdd vss gruvane_comparator
xwq6 q6 vss cparasitic c=10f
xcmp7 op7 on7 strobe q7 vdd vss gruvane_comparator
xwq7 q7 vss cparasitic c=10f
xcmp8 op8 on8 strobe q8 vdd vss gruvane_comparator
xwq8 q8 vss cparasitic c=10f
xcmp9 op9 on9 strobe q9 vdd vss gruvane_comparator
xwq9 q9 vss cparasitic c=10f
xcmp10 op10 on10 strobe q10 vdd vss gruvane_comparator
xwq10 q10 vss cparasitic c=10f
xcmp11 op11 on11 strobe q11 vdd vss gruvane_comparator
xwq11 q11 vss cparasitic c=10f
xcmp12 op12 on12 strobe q12 vdd vss gruvane_comparator
xwq12 q12 vss cparasitic c=10f
xcmp13 op13 on13 strobe q13 vdd vss gruvane_comparator
xwq13 q13 vss cparasitic c=10f
xcmp14 op14 on14 strobe q14 vdd vss gruvane_comparator
xwq14 q14 vss cparasitic c=10f
xcmp15 op15 on15 strobe q15 vdd vss gruvane_comparator
xwq15 q15 vss cparasitic c=10f
xcmp16 op16 on16 strobe q16 vdd vss gruvane_comparator
xwq16 q16 vss cparasitic c=10f
xcmp17 op17 on17 strobe q17 vdd vss gruvane_comparator
xwq17 q17 vss cparasitic c=10f
xcmp18 op18 on18 strobe q18 vdd vss gruvane_comparator
xwq18 q18 vss cparasitic c=10f
xcmp19 op19 on19 strobe q19 vdd vss gruvane_comparator
xwq19 q19 vss cparasitic c=10f
xcmp20 op20 on20 strobe q20 vdd vss gruvane_comparator
xwq20 q20 vss cparasitic c=10f
xcmp21 op21 on21 strobe q21 vdd vss gruvane_comparator
xwq21 q21 vss cparasitic c=10f
xcmp22 op22 on22 strobe q22 vdd vss gruvane_comparator
xwq22 q22 vss cparasitic c=10f
xcmp23 op23 on23 strobe q23 vdd vss gruvane_comparator
xwq23 q23 vss cparasitic c=10f
xcmp24 op24 on24 strobe q24 vdd vss gruvane_comparator
xwq24 q24 vss cparasitic c=10f
xcmp25 op25 on25 strobe q25 vdd vss gruvane_comparator
xwq25 q25 vss cparasitic c=10f
xcmp26 op26 on26 strobe q26 vdd vss gruvane_comparator
xwq26 q26 vss cparasitic c=10f
xcmp27 op27 on27 strobe q27 vdd vss gruvane_comparator
xwq27 q27 vss cparasitic c=10f
xcmp28 op28 on28 strobe q28 vdd vss gruvane_comparator
xwq28 q28 vss cparasitic c=10f
xcmp29 op29 on29 strobe q29 vdd vss gruvane_comparator
xwq29 q29 vss cparasitic c=10f
xcmp30 op30 on30 strobe q30 vdd vss gruvane_comparator
xwq30 q30 vss cparasitic c=10f
xcmp31 op31 on31 strobe q31 vdd vss gruvane_comparator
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
op
let vref_op = v(xbias.xcore.source)
set vref_op = "$&vref_op"
let cm_track = (v(thp) + v(thn))/2
let vtop = cm_track + 0.17
let vbot = cm_track - 0.17
alter vrt dc = vtop
alter vrb dc = vbot

save v(vdd) v(xp) v(xn) v(strobe) v(op15) v(on15) v(op16) v(on16) v(op17) v(on17) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(xbias.xcore.source)
tran 25p 18.5n
let bias_start_error_pct = 100*abs(v(xbias.xcore.source)[0]/$vref_op - 1)
echo "bias_start_error_pct = $&bias_start_error_pct"
let d15 = v(op15) - v(on15)
let d16 = v(op16) - v(on16)
let d17 = v(op17) - v(on17)
set wr_singlescale
set wr_vecnames
wrdata tran.dat v(xp) v(xn) v(strobe) d15 d16 d17 v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)

* dc reference of the same outputs around mid-scale, at the common mode held at the last strobe
let half = v(vdd)[0]/2
meas tran strobe_last when v(strobe)=$&half rise=4
let held_read = strobe_last - 50p
meas tran cm_held_p find v(xp) at=$&held_read
meas tran cm_held_n find v(xn) at=$&held_read
let cm_forced = (cm_held_p + cm_held_n)/2
alter vcmf dc = cm_forced
alter rthp = 1e12
alter rthn = 1e12
alter rfp = 1m
alter rfn = 1m
dc vsweep -0.1 0.1 1m
let d15 = v(op15) - v(on15)
let d16 = v(op16) - v(on16)
let d17 = v(op17) - v(on17)
wrdata sweep.dat d15 d16 d17
.endc

.end
