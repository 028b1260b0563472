gruvane th_step: T/H memory after a full-scale step, with the clock phases and the array as load

* klu: the sparse solver spent 44% of this run (typical, trapezoidal trial) factoring and solving
* the matrix of the extracted array; klu solves it with the same tolerances
.option klu

* the extracted array leaves a floating body node at every resistor unit, which the netlist ties
* down through 1e15 ohm only; 1e12 ohm from every node keeps the matrix well conditioned
.option rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
vthsupply vdd vdd_th 0
xbias pbias nbias vdd vss gruvane_bias

* clock, 50 ps edges into 50 ohm, rising at 1, 5, 9, 13 and 17 ns
vclk clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 1.95n 4n)
rclk clk_src clk 50
xclock clk trk trk_b hld eq strobe clk_enc pbias nbias vdd vss gruvane_clock

* strobe loaded by the 31 comparators, clk_enc by the encoder's flip-flops
cstrobe strobe 0 300f
cenc clk_enc 0 20f

* held samples of +fs, -fs, -fs, +fs and +fs, each changed 1.5 ns into the hold
vd vd 0 pwl(0 0.4 2.475n 0.4 2.525n -0.4 10.475n -0.4 10.525n 0.4)
vcmin cmin 0 0.75
einp inp_src cmin vd 0 0.5
einn inn_src cmin vd 0 -0.5
rinp inp_src vinp 50
rinn inn_src vinn 50
xth vinp vinn xp xn trk trk_b hld vdd_th vss nbias gruvane_th

* ladder ends through the reference's output resistance
vrt vrt_src 0 0.53
rrt vrt_src vrt 5
vrb vrb_src 0 0.19
rrb vrb_src vrb 5
xladder vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 gruvane_ladder

xarray xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22
+ op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13
+ on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 eq pbias
+ nbias vdd vss gruvane_array

.control
save v(vdd) v(xp) v(xn) v(strobe) v(trk) v(xbias.xcore.source) i(vthsupply)

op
let vref_op = v(xbias.xcore.source)
set vref_op = "$&vref_op"
let half = v(vdd)/2
set half = "$&half"

* ladder from the first held sample
* the run pauses at the first strobe, moves the ladder ends and resumes; ngspice logs the pause
* as a convergence failure, which it is not
stop when v(strobe) > $half
tran 20p 20n
let tread = time[length(time) - 1] - 20p
meas tran xp0 find v(xp) at=$&tread
meas tran xn0 find v(xn) at=$&tread
let centre = (xp0 + xn0)/2
let quarter = (xp0 - xn0)/2
let vtop = centre + quarter
let vbot = centre - quarter
alter vrt dc = vtop
alter vrb dc = vbot
delete all
resume

let bias_start_error_pct = 100*abs(v(xbias.xcore.source)[0]/$vref_op - 1)
let x = v(xp) - v(xn)
let common = (v(xp) + v(xn))/2

* held levels just before each strobe, track levels just before trk falls
meas tran strobe2 when v(strobe)=$half rise=2
meas tran strobe3 when v(strobe)=$half rise=3
meas tran strobe4 when v(strobe)=$half rise=4
meas tran strobe5 when v(strobe)=$half rise=5
meas tran sample3 when v(trk)=$half fall=3
meas tran sample5 when v(trk)=$half fall=5
let read2 = strobe2 - 20p
let read3 = strobe3 - 20p
let read4 = strobe4 - 20p
let read5 = strobe5 - 20p
let before3 = sample3 - 20p
let before5 = sample5 - 20p
meas tran minus_after_plus find x at=$&read2
meas tran minus_after_minus find x at=$&read3
meas tran plus_after_minus find x at=$&read4
meas tran plus_after_plus find x at=$&read5
meas tran cm_held3 find common at=$&read3
meas tran cm_held5 find common at=$&read5
meas tran cm_track3 find common at=$&before3
meas tran cm_track5 find common at=$&before5
meas tran supply_current avg i(vthsupply) from=9n to=17n

* memory in held lsb, pedestal as track level less held level
let span = plus_after_plus - minus_after_minus
let lsb = span/32
let step_falling_lsb = (minus_after_plus - minus_after_minus)/lsb
let step_rising_lsb = (plus_after_minus - plus_after_plus)/lsb
let th_memory_lsb = abs(step_falling_lsb)
if abs(step_rising_lsb) > th_memory_lsb
  let th_memory_lsb = abs(step_rising_lsb)
end
let th_gain = span/0.8
let th_cm_v = (cm_held3 + cm_held5)/2
let th_pedestal_mv = 1000*((cm_track3 + cm_track5)/2 - th_cm_v)
let th_power_uw = 1e6*supply_current*v(vdd)[0]
echo "bias_start_error_pct = $&bias_start_error_pct"
echo "th_memory_lsb = $&th_memory_lsb"
echo "th_gain = $&th_gain"
echo "th_cm_v = $&th_cm_v"
echo "th_pedestal_mv = $&th_pedestal_mv"
echo "th_power_uw = $&th_power_uw"
echo "th_step_falling_lsb = $&step_falling_lsb"
echo "th_step_rising_lsb = $&step_rising_lsb"
.endc
.end
