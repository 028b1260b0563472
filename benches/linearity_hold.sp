* linearity, first pass: held +fs, -fs and +2.5 LSB at the clock edges 2, 6 and 10 ns, changed at the
* falling edges, with the comparators on the array, then the array's dc sweeps
.param period=4n tedge0=2n vcm_in=0.75 probe=62.5m

* klu: about half the run time of the sparse solver on this deck, with the same tolerances; at
* reltol 1e-3 the transient stopped on a time step too small at fast_hot
.option klu

* the extracted array leaves a floating body node at every resistor unit, which the netlist ties
* down through 1e15 ohm only; 1e12 ohm from every node keeps the matrix well conditioned
.option rshunt=1e12

* bias guess for every dc solution: at slow_cold one mismatch draw failed the operating point of the
* first sweep on the nbias node, and converged from this guess
.nodeset v(nbias)=0.33 v(pbias)=0.65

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
+ {tedge0 + 1.5*period} -0.4 {tedge0 + 1.5*period + 100p} {probe})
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

xarray xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31
+ eq pbias nbias vdd vss gruvane_array

* comparators on the array, as in the converter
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
set wr_singlescale
set wr_vecnames

* ladder from the operating point in track, output common mode for the offset search
op
let vref_op_v = v(xbias.xcore.source)
echo "vref_op_v = $&vref_op_v"
let cm_track = (v(thp) + v(thn))/2
let vtop = cm_track + 0.17
let vbot = cm_track - 0.17
alter vrt dc = vtop
alter vrb dc = vbot
set track_top = "$&vtop"
set track_bottom = "$&vbot"
let cm_out_v = (v(op16) + v(on16))/2
echo "cm_out_v = $&cm_out_v"

save v(vdd) v(vrt) v(vrb) v(cmf) v(xp) v(xn) v(strobe) v(xbias.xcore.source) v(xarray.fp1) v(xarray.fn1) v(xarray.fp2) v(xarray.fn2) v(xarray.fp3) v(xarray.fn3) v(xarray.fp4) v(xarray.fn4) v(xarray.fp5) v(xarray.fn5) v(xarray.fp6) v(xarray.fn6) v(xarray.fp7) v(xarray.fn7) v(xarray.fp8) v(xarray.fn8) v(xarray.fp9) v(xarray.fn9) v(xarray.fp10) v(xarray.fn10) v(xarray.fp11) v(xarray.fn11) v(xarray.fp12) v(xarray.fn12) v(xarray.fp13) v(xarray.fn13) v(xarray.fp14) v(xarray.fn14) v(xarray.fp15) v(xarray.fn15) v(xarray.fp16) v(xarray.fn16) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7) v(op8) v(on8) v(op9) v(on9) v(op10) v(on10) v(op11) v(on11) v(op12) v(on12) v(op13) v(on13) v(op14) v(on14) v(op15) v(on15) v(op16) v(on16) v(op17) v(on17) v(op18) v(on18) v(op19) v(on19) v(op20) v(on20) v(op21) v(on21) v(op22) v(on22) v(op23) v(on23) v(op24) v(on24) v(op25) v(on25) v(op26) v(on26) v(op27) v(on27) v(op28) v(on28) v(op29) v(on29) v(op30) v(on30) v(op31) v(on31)
* to 0.4 ns past the third strobe at slow_cold, the latest corner: the held levels and the outputs are
* read at the strobes, and the decisions that follow the third belong to the hold-phase bench
tran 250p 12.4n
let vref_first_v = v(xbias.xcore.source)[0]
echo "vref_first_v = $&vref_first_v"
let d15 = v(op15) - v(on15)
let d16 = v(op16) - v(on16)
let d17 = v(op17) - v(on17)
wrdata held.dat v(xp) v(xn) v(strobe) d15 d16 d17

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
* the sweeps start from the parsed circuit, not from the latched state at the end of the transient:
* from there the first solution of a fast_hot seed needed a transient operating point; reset drops
* every alter, so the transient's ladder is set again
reset
alter vrt dc = $track_top
alter vrb dc = $track_bottom
alter vcmf dc = $cm_held
alter rthp = 1e12
alter rthn = 1e12
alter rfp = 1m
alter rfn = 1m
* 2 mV steps around the probe's held level (about 55 mV): 1 mV steps gave the same settled fraction
* within 2e-5
dc vsweep 0 0.1 2m
let d15 = v(op15) - v(on15)
let d16 = v(op16) - v(on16)
let d17 = v(op17) - v(on17)
wrdata probe.dat d15 d16 d17

* ladder from the held span, array forced around the held common mode
alter vrt dc = $vtop
alter vrb dc = $vbot
* 4 mV steps: the crossings are found by linear interpolation, and the 2 mV sweeps of the three corners
* read at every other point gave the same transitions within 1e-4 LSB and gains within 0.05%
dc vsweep -0.38 0.38 4m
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
let f1 = v(xarray.fp1) - v(xarray.fn1)
let f2 = v(xarray.fp2) - v(xarray.fn2)
let f3 = v(xarray.fp3) - v(xarray.fn3)
let f4 = v(xarray.fp4) - v(xarray.fn4)
let f5 = v(xarray.fp5) - v(xarray.fn5)
let f6 = v(xarray.fp6) - v(xarray.fn6)
let f7 = v(xarray.fp7) - v(xarray.fn7)
let f8 = v(xarray.fp8) - v(xarray.fn8)
let f9 = v(xarray.fp9) - v(xarray.fn9)
let f10 = v(xarray.fp10) - v(xarray.fn10)
let f11 = v(xarray.fp11) - v(xarray.fn11)
let f12 = v(xarray.fp12) - v(xarray.fn12)
let f13 = v(xarray.fp13) - v(xarray.fn13)
let f14 = v(xarray.fp14) - v(xarray.fn14)
let f15 = v(xarray.fp15) - v(xarray.fn15)
let f16 = v(xarray.fp16) - v(xarray.fn16)
let f8cm = (v(xarray.fp8) + v(xarray.fn8))/2
wrdata sweep.dat v(vrt) v(vrb) v(cmf) f8cm f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
.endc
