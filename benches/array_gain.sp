gruvane array gain: dc sweep of the array alone against a bench ladder

.param vcm=0.36 vtop=0.53 vbot=0.19 bias=17u

* the extracted array has a node for every resistor body, tied down through 1e15 ohm only;
* a shunt on every node keeps the dc sweep from falling back on gmin stepping at each point
.option rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0

* bias from ideal currents into a tail-sized and a sink-sized diode
ipb pbias 0 {bias}
xmpb pbias pbias vdd vdd sg13_lv_pmos w=67u l=0.5u ng=4
inb vdd nbias {bias}
xmnb nbias nbias vss vss sg13_lv_nmos w=21u l=1.6u ng=2

* ladder, half segments at both ends as in gruvane_ladder
vrt vrt 0 {vtop}
vrb vrb 0 {vbot}
rb vrb tap1 50
r1 tap1 tap2 100
r2 tap2 tap3 100
r3 tap3 tap4 100
r4 tap4 tap5 100
r5 tap5 tap6 100
r6 tap6 tap7 100
r7 tap7 tap8 100
r8 tap8 tap9 100
r9 tap9 tap10 100
r10 tap10 tap11 100
r11 tap11 tap12 100
r12 tap12 tap13 100
r13 tap13 tap14 100
r14 tap14 tap15 100
r15 tap15 tap16 100
rt tap16 vrt 50

* differential input around the ladder's centre, equalisers open
vsweep sweep 0 0
vcmi cm 0 {vcm}
efp xp cm sweep 0 0.5
efn xn cm sweep 0 -0.5
xarray xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22
+ op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13
+ on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 vss pbias
+ nbias vdd vss gruvane_array

.control
dc vsweep -0.38 0.38 1m
let d1 = v(op1) - v(on1)
let d16 = v(op16) - v(on16)
let d31 = v(op31) - v(on31)
let slope16 = deriv(d16)
meas dc first_v when d1=0
meas dc last_v when d31=0
meas dc preamp_gain find slope16 when d16=0
let lsb = (v(vrt)[0] - v(vrb)[0])/16
let first_lsb = first_v/lsb
let last_lsb = last_v/lsb
let cm16 = (v(op16) + v(on16))/2
meas dc output_cm_v find cm16 when d16=0
echo "transition_first_lsb = $&first_lsb"
echo "transition_last_lsb = $&last_lsb"
.endc

.end
