gruvane linearity: held span, array dc sweep and comparator offsets

* held samples of +fs/2, -fs/2, 0, +fs/4 and -fs/4 at the clock edges 6 to 22 ns
.param period=4n tedge0=2n tread=1.25n vcm_in=0.75

vdd vdd 0 {vdd}
vss vss 0 0

xbias pbias nbias vdd vss gruvane_bias

* clock phases, 50 ps edges into 50 ohm, hold while clk is high
vhld hld_src 0 pulse(0 {vdd} {tedge0 - 25p} 50p 50p {period/2 - 50p} {period})
rhld hld_src hld 50
vtrkb trkb_src 0 pulse(0 {vdd} {tedge0 - 25p} 50p 50p {period/2 - 50p} {period})
rtrkb trkb_src trk_b 50
vtrk trk_src 0 pulse({vdd} 0 {tedge0 - 25p} 50p 50p {period/2 - 50p} {period})
rtrk trk_src trk 50

* differential input, changed in hold
vdiff vd 0 pwl(0 0 2.5n 0 2.55n 0.4 6.5n 0.4 6.55n -0.4 10.5n -0.4 10.55n 0 14.5n 0 14.55n 0.2
+ 18.5n 0.2 18.55n -0.2)
einp inp_src cmin vd 0 0.5
einn inn_src cmin vd 0 -0.5
vcmin cmin 0 {vcm_in}
rinp inp_src vinp 50
rinn inn_src vinn 50

xth vinp vinn thp thn trk trk_b hld vdd vss nbias gruvane_th

* array input, from the t/h in transient and forced for the dc sweep
rthp thp xp 1m
rthn thn xn 1m
vcmf cmf 0 0.36
vsweep sweep 0 0
efp fp cmf sweep 0 0.5
efn fn cmf sweep 0 -0.5
rfp fp xp 1e12
rfn fn xn 1e12

* ladder ends, through the reference's output resistance
vrt vrt_src 0 0.53
rrt vrt_src vrt 5
vrb vrb_src 0 0.19
rrb vrb_src vrb 5
xladder vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 gruvane_ladder

* the sweep is dc, so the comparator gates on the array outputs are left off, and the
* output equalisers stay open
xarray xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22
+ op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13
+ on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 vss pbias
+ nbias vdd vss gruvane_array

* comparator offsets
* a ramp of 1.5 mV a strobe from -24.75 to 23.25 mV, through about the array's output resistance
* the half step keeps a decision off an input of exactly zero
vstrobe strobe_src 0 pulse(0 {vdd} {tedge0 + tread - 25p} 50p 50p {period/2 - 50p} {period})
rstrobe strobe_src strobe 50
vramp ramp 0 pwl(0 -24.75m {tedge0 + tread} -24.75m {tedge0 + tread + 32*period} 23.25m)
vcmc cmc 0 0.3
erp rp cmc ramp 0 0.5
ern rn cmc ramp 0 -0.5
rcp1 rp cp1 14k
rcn1 rn cn1 14k
xwcp1 cp1 vss cparasitic c=5f
xwcn1 cn1 vss cparasitic c=5f
xcmp1 cp1 cn1 strobe q1 vdd vss gruvane_comparator
xwq1 q1 vss cparasitic c=10f
rcp2 rp cp2 14k
rcn2 rn cn2 14k
xwcp2 cp2 vss cparasitic c=5f
xwcn2 cn2 vss cparasitic c=5f
xcmp2 cp2 cn2 strobe q2 vdd vss gruvane_comparator
xwq2 q2 vss cparasitic c=10f
rcp3 rp cp3 14k
rcn3 rn cn3 14k
xwcp3 cp3 vss cparasitic c=5f
xwcn3 cn3 vss cparasitic c=5f
xcmp3 cp3 cn3 strobe q3 vdd vss gruvane_comparator
xwq3 q3 vss cparasitic c=10f
rcp4 rp cp4 14k
rcn4 rn cn4 14k
xwcp4 cp4 vss cparasitic c=5f
xwcn4 cn4 vss cparasitic c=5f
xcmp4 cp4 cn4 strobe q4 vdd vss gruvane_comparator
xwq4 q4 vss cparasitic c=10f
rcp5 rp cp5 14k
rcn5 rn cn5 14k
xwcp5 cp5 vss cparasitic c=5f
xwcn5 cn5 vss cparasitic c=5f
xcmp5 cp5 cn5 strobe q5 vdd vss gruvane_comparator
xwq5 q5 vss cparasitic c=10f
rcp6 rp cp6 14k
rcn6 rn cn6 14k
xwcp6 cp6 vss cparasitic c=5f
xwcn6 cn6 vss cparasitic c=5f
xcmp6 cp6 cn6 strobe q6 vdd vss gruvane_comparator
xwq6 q6 vss cparasitic c=10f
rcp7 rp cp7 14k
rcn7 rn cn7 14k
xwcp7 cp7 vss cparasitic c=5f
xwcn7 cn7 vss cparasitic c=5f
xcmp7 cp7 cn7 strobe q7 vdd vss gruvane_comparator
xwq7 q7 vss cparasitic c=10f
rcp8 rp cp8 14k
rcn8 rn cn8 14k
xwcp8 cp8 vss cparasitic c=5f
xwcn8 cn8 vss cparasitic c=5f
xcmp8 cp8 cn8 strobe q8 vdd vss gruvane_comparator
xwq8 q8 vss cparasitic c=10f
rcp9 rp cp9 14k
rcn9 rn cn9 14k
xwcp9 cp9 vss cparasitic c=5f
xwcn9 cn9 vss cparasitic c=5f
xcmp9 cp9 cn9 strobe q9 vdd vss gruvane_comparator
xwq9 q9 vss cparasitic c=10f
rcp10 rp cp10 14k
rcn10 rn cn10 14k
xwcp10 cp10 vss cparasitic c=5f
xwcn10 cn10 vss cparasitic c=5f
xcmp10 cp10 cn10 strobe q10 vdd vss gruvane_comparator
xwq10 q10 vss cparasitic c=10f
rcp11 rp cp11 14k
rcn11 rn cn11 14k
xwcp11 cp11 vss cparasitic c=5f
xwcn11 cn11 vss cparasitic c=5f
xcmp11 cp11 cn11 strobe q11 vdd vss gruvane_comparator
xwq11 q11 vss cparasitic c=10f
rcp12 rp cp12 14k
rcn12 rn cn12 14k
xwcp12 cp12 vss cparasitic c=5f
xwcn12 cn12 vss cparasitic c=5f
xcmp12 cp12 cn12 strobe q12 vdd vss gruvane_comparator
xwq12 q12 vss cparasitic c=10f
rcp13 rp cp13 14k
rcn13 rn cn13 14k
xwcp13 cp13 vss cparasitic c=5f
xwcn13 cn13 vss cparasitic c=5f
xcmp13 cp13 cn13 strobe q13 vdd vss gruvane_comparator
xwq13 q13 vss cparasitic c=10f
rcp14 rp cp14 14k
rcn14 rn cn14 14k
xwcp14 cp14 vss cparasitic c=5f
xwcn14 cn14 vss cparasitic c=5f
xcmp14 cp14 cn14 strobe q14 vdd vss gruvane_comparator
xwq14 q14 vss cparasitic c=10f
rcp15 rp cp15 14k
rcn15 rn cn15 14k
xwcp15 cp15 vss cparasitic c=5f
xwcn15 cn15 vss cparasitic c=5f
xcmp15 cp15 cn15 strobe q15 vdd vss gruvane_comparator
xwq15 q15 vss cparasitic c=10f
rcp16 rp cp16 14k
rcn16 rn cn16 14k
xwcp16 cp16 vss cparasitic c=5f
xwcn16 cn16 vss cparasitic c=5f
xcmp16 cp16 cn16 strobe q16 vdd vss gruvane_comparator
xwq16 q16 vss cparasitic c=10f
rcp17 rp cp17 14k
rcn17 rn cn17 14k
xwcp17 cp17 vss cparasitic c=5f
xwcn17 cn17 vss cparasitic c=5f
xcmp17 cp17 cn17 strobe q17 vdd vss gruvane_comparator
xwq17 q17 vss cparasitic c=10f
rcp18 rp cp18 14k
rcn18 rn cn18 14k
xwcp18 cp18 vss cparasitic c=5f
xwcn18 cn18 vss cparasitic c=5f
xcmp18 cp18 cn18 strobe q18 vdd vss gruvane_comparator
xwq18 q18 vss cparasitic c=10f
rcp19 rp cp19 14k
rcn19 rn cn19 14k
xwcp19 cp19 vss cparasitic c=5f
xwcn19 cn19 vss cparasitic c=5f
xcmp19 cp19 cn19 strobe q19 vdd vss gruvane_comparator
xwq19 q19 vss cparasitic c=10f
rcp20 rp cp20 14k
rcn20 rn cn20 14k
xwcp20 cp20 vss cparasitic c=5f
xwcn20 cn20 vss cparasitic c=5f
xcmp20 cp20 cn20 strobe q20 vdd vss gruvane_comparator
xwq20 q20 vss cparasitic c=10f
rcp21 rp cp21 14k
rcn21 rn cn21 14k
xwcp21 cp21 vss cparasitic c=5f
xwcn21 cn21 vss cparasitic c=5f
xcmp21 cp21 cn21 strobe q21 vdd vss gruvane_comparator
xwq21 q21 vss cparasitic c=10f
rcp22 rp cp22 14k
rcn22 rn cn22 14k
xwcp22 cp22 vss cparasitic c=5f
xwcn22 cn22 vss cparasitic c=5f
xcmp22 cp22 cn22 strobe q22 vdd vss gruvane_comparator
xwq22 q22 vss cparasitic c=10f
rcp23 rp cp23 14k
rcn23 rn cn23 14k
xwcp23 cp23 vss cparasitic c=5f
xwcn23 cn23 vss cparasitic c=5f
xcmp23 cp23 cn23 strobe q23 vdd vss gruvane_comparator
xwq23 q23 vss cparasitic c=10f
rcp24 rp cp24 14k
rcn24 rn cn24 14k
xwcp24 cp24 vss cparasitic c=5f
xwcn24 cn24 vss cparasitic c=5f
xcmp24 cp24 cn24 strobe q24 vdd vss gruvane_comparator
xwq24 q24 vss cparasitic c=10f
rcp25 rp cp25 14k
rcn25 rn cn25 14k
xwcp25 cp25 vss cparasitic c=5f
xwcn25 cn25 vss cparasitic c=5f
xcmp25 cp25 cn25 strobe q25 vdd vss gruvane_comparator
xwq25 q25 vss cparasitic c=10f
rcp26 rp cp26 14k
rcn26 rn cn26 14k
xwcp26 cp26 vss cparasitic c=5f
xwcn26 cn26 vss cparasitic c=5f
xcmp26 cp26 cn26 strobe q26 vdd vss gruvane_comparator
xwq26 q26 vss cparasitic c=10f
rcp27 rp cp27 14k
rcn27 rn cn27 14k
xwcp27 cp27 vss cparasitic c=5f
xwcn27 cn27 vss cparasitic c=5f
xcmp27 cp27 cn27 strobe q27 vdd vss gruvane_comparator
xwq27 q27 vss cparasitic c=10f
rcp28 rp cp28 14k
rcn28 rn cn28 14k
xwcp28 cp28 vss cparasitic c=5f
xwcn28 cn28 vss cparasitic c=5f
xcmp28 cp28 cn28 strobe q28 vdd vss gruvane_comparator
xwq28 q28 vss cparasitic c=10f
rcp29 rp cp29 14k
rcn29 rn cn29 14k
xwcp29 cp29 vss cparasitic c=5f
xwcn29 cn29 vss cparasitic c=5f
xcmp29 cp29 cn29 strobe q29 vdd vss gruvane_comparator
xwq29 q29 vss cparasitic c=10f
rcp30 rp cp30 14k
rcn30 rn cn30 14k
xwcp30 cp30 vss cparasitic c=5f
xwcn30 cn30 vss cparasitic c=5f
xcmp30 cp30 cn30 strobe q30 vdd vss gruvane_comparator
xwq30 q30 vss cparasitic c=10f
rcp31 rp cp31 14k
rcn31 rn cn31 14k
xwcp31 cp31 vss cparasitic c=5f
xwcn31 cn31 vss cparasitic c=5f
xcmp31 cp31 cn31 strobe q31 vdd vss gruvane_comparator
xwq31 q31 vss cparasitic c=10f

* latches start reset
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
set wr_singlescale
set wr_vecnames

* comparator common mode from the array at mid-scale
op
let cm_out = (v(op16) + v(on16))/2
alter vcmc dc = cm_out
let vref_op = v(xbias.xcore.source)
set vref_op = "$&vref_op"

tran 250p 134n
let bias_start_error_pct = 100*abs(v(xbias.xcore.source)[0]/$vref_op - 1)
echo "bias_start_error_pct = $&bias_start_error_pct"
meas tran xp1 find v(xp) at=7.25n
meas tran xn1 find v(xn) at=7.25n
meas tran xp2 find v(xp) at=11.25n
meas tran xn2 find v(xn) at=11.25n
meas tran xp3 find v(xp) at=15.25n
meas tran xn3 find v(xn) at=15.25n

* ladder from the held span, array forced around the held common mode
let span = (xp1 - xn1) - (xp2 - xn2)
let cm_held = (xp3 + xn3)/2
let vtop = cm_held + span/4
let vbot = cm_held - span/4
alter vrt dc = vtop
alter vrb dc = vbot
alter vcmf dc = cm_held
alter rthp = 1e12
alter rthn = 1e12
alter rfp = 1m
alter rfn = 1m

linearize v(xp) v(xn) v(ramp) v(strobe) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
wrdata tran.dat v(xp) v(xn) v(ramp) v(strobe) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)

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
