* model, amplifier pass: Norton currents of the 16 preamplifiers and the two interface amplifiers against
* the differential input, then the drawn array's resistor network with every amplifier off
* (vrt, vrb, the held common mode cmheld and the output common mode cmout from earlier passes)
.option rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
xbias pbias nbias vdd vss gruvane_bias

vrt vrt 0 {vrt}
vrb vrb 0 {vrb}
xladder vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 gruvane_ladder

* differential input around the held common mode
vcmf cmf 0 {cmheld}
vsweep sweep 0 0
efp xp cmf sweep 0 0.5
efn xn cmf sweep 0 -0.5

* preamplifiers as in the array, outputs held at the output common mode, so the difference of the two
* source currents is the Norton current
xpre1 xp xn tap1 tap16 pp1 pn1 pbias vdd vss gruvane_preamp
vpp1 pp1 0 {cmout}
vpn1 pn1 0 {cmout}
xpre2 xp xn tap2 tap15 pp2 pn2 pbias vdd vss gruvane_preamp
vpp2 pp2 0 {cmout}
vpn2 pn2 0 {cmout}
xpre3 xp xn tap3 tap14 pp3 pn3 pbias vdd vss gruvane_preamp
vpp3 pp3 0 {cmout}
vpn3 pn3 0 {cmout}
xpre4 xp xn tap4 tap13 pp4 pn4 pbias vdd vss gruvane_preamp
vpp4 pp4 0 {cmout}
vpn4 pn4 0 {cmout}
xpre5 xp xn tap5 tap12 pp5 pn5 pbias vdd vss gruvane_preamp
vpp5 pp5 0 {cmout}
vpn5 pn5 0 {cmout}
xpre6 xp xn tap6 tap11 pp6 pn6 pbias vdd vss gruvane_preamp
vpp6 pp6 0 {cmout}
vpn6 pn6 0 {cmout}
xpre7 xp xn tap7 tap10 pp7 pn7 pbias vdd vss gruvane_preamp
vpp7 pp7 0 {cmout}
vpn7 pn7 0 {cmout}
xpre8 xp xn tap8 tap9 pp8 pn8 pbias vdd vss gruvane_preamp
vpp8 pp8 0 {cmout}
vpn8 pn8 0 {cmout}
xpre9 xp xn tap9 tap8 pp9 pn9 pbias vdd vss gruvane_preamp
vpp9 pp9 0 {cmout}
vpn9 pn9 0 {cmout}
xpre10 xp xn tap10 tap7 pp10 pn10 pbias vdd vss gruvane_preamp
vpp10 pp10 0 {cmout}
vpn10 pn10 0 {cmout}
xpre11 xp xn tap11 tap6 pp11 pn11 pbias vdd vss gruvane_preamp
vpp11 pp11 0 {cmout}
vpn11 pn11 0 {cmout}
xpre12 xp xn tap12 tap5 pp12 pn12 pbias vdd vss gruvane_preamp
vpp12 pp12 0 {cmout}
vpn12 pn12 0 {cmout}
xpre13 xp xn tap13 tap4 pp13 pn13 pbias vdd vss gruvane_preamp
vpp13 pp13 0 {cmout}
vpn13 pn13 0 {cmout}
xpre14 xp xn tap14 tap3 pp14 pn14 pbias vdd vss gruvane_preamp
vpp14 pp14 0 {cmout}
vpn14 pn14 0 {cmout}
xpre15 xp xn tap15 tap2 pp15 pn15 pbias vdd vss gruvane_preamp
vpp15 pp15 0 {cmout}
vpn15 pn15 0 {cmout}
xpre16 xp xn tap16 tap1 pp16 pn16 pbias vdd vss gruvane_preamp
vpp16 pp16 0 {cmout}
vpn16 pn16 0 {cmout}

* interface amplifiers on the taps as in the array
xedgetop xp xn tap16 tap1 tap15 tap2 ptop ntop pbias nbias vdd vss gruvane_interface
vptop ptop 0 {cmout}
vntop ntop 0 {cmout}
xedgebot xp xn tap1 tap16 tap2 tap15 pbot nbot pbias nbias vdd vss gruvane_interface
vpbot pbot 0 {cmout}
vnbot nbot 0 {cmout}

* drawn array with its amplifiers off, tails at vdd and sinks and equalisers at vss, so only its
* resistors remain; a test current goes into one output at a time
voff_in off_in 0 {cmheld}
xoff off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31
+ vss vdd vss vdd vss gruvane_array
iin1 0 op1 0
iin16 0 op16 0
iin31 0 op31 0

.control
set wr_singlescale
set wr_vecnames

* norton currents, positive into the p output
dc vsweep -0.4 0.4 2m
let i1 = i(vpp1) - i(vpn1)
let i2 = i(vpp2) - i(vpn2)
let i3 = i(vpp3) - i(vpn3)
let i4 = i(vpp4) - i(vpn4)
let i5 = i(vpp5) - i(vpn5)
let i6 = i(vpp6) - i(vpn6)
let i7 = i(vpp7) - i(vpn7)
let i8 = i(vpp8) - i(vpn8)
let i9 = i(vpp9) - i(vpn9)
let i10 = i(vpp10) - i(vpn10)
let i11 = i(vpp11) - i(vpn11)
let i12 = i(vpp12) - i(vpn12)
let i13 = i(vpp13) - i(vpn13)
let i14 = i(vpp14) - i(vpn14)
let i15 = i(vpp15) - i(vpn15)
let i16 = i(vpp16) - i(vpn16)
let itop = i(vptop) - i(vntop)
let ibot = i(vpbot) - i(vnbot)
wrdata amplifiers.dat i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 itop ibot v(tap1) v(tap16)

* one injection at a time into the array that is off; a string variable, because each op makes a
* new current plot that hides the vectors of the last one
set inject = 10e-6
echo "inject_a = $inject"
alter iin1 dc = $inject
op
wrdata network1.dat v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(op16) v(op17) v(op18) v(op19) v(op20) v(op21) v(op22) v(op23) v(op24) v(op25) v(op26) v(op27) v(op28) v(op29) v(op30) v(op31)
alter iin1 dc = 0
alter iin16 dc = $inject
op
wrdata network16.dat v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(op16) v(op17) v(op18) v(op19) v(op20) v(op21) v(op22) v(op23) v(op24) v(op25) v(op26) v(op27) v(op28) v(op29) v(op30) v(op31)
alter iin16 dc = 0
alter iin31 dc = $inject
op
wrdata network31.dat v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(op16) v(op17) v(op18) v(op19) v(op20) v(op21) v(op22) v(op23) v(op24) v(op25) v(op26) v(op27) v(op28) v(op29) v(op30) v(op31)
alter iin31 dc = 0
.endc
