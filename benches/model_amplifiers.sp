* model, amplifier pass: Norton currents of the 16 preamplifiers, the two interface amplifiers and 16
* gain amplifiers against their differential input, then both stages' resistor networks in the array
* with every amplifier off (vrt, vrb, the held common mode cmheld, the output common mode of the
* preamplifiers cmfirst and of the interface amplifiers cminterface, and the array's output common
* mode cmout, from earlier passes, and the step apart)
.option rshunt=1e12

* klu, the solver of the other benches, with the same tolerances
.option klu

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

* preamplifiers as in the array, outputs held at the first stage's output common mode, so the
* difference of the two source currents is the Norton current
xpre1 xp xn tap1 tap16 pp1 pn1 pbias vdd vss gruvane_preamp
vpp1 pp1 0 {cmfirst}
vpn1 pn1 0 {cmfirst}
xpre2 xp xn tap2 tap15 pp2 pn2 pbias vdd vss gruvane_preamp
vpp2 pp2 0 {cmfirst}
vpn2 pn2 0 {cmfirst}
xpre3 xp xn tap3 tap14 pp3 pn3 pbias vdd vss gruvane_preamp
vpp3 pp3 0 {cmfirst}
vpn3 pn3 0 {cmfirst}
xpre4 xp xn tap4 tap13 pp4 pn4 pbias vdd vss gruvane_preamp
vpp4 pp4 0 {cmfirst}
vpn4 pn4 0 {cmfirst}
xpre5 xp xn tap5 tap12 pp5 pn5 pbias vdd vss gruvane_preamp
vpp5 pp5 0 {cmfirst}
vpn5 pn5 0 {cmfirst}
xpre6 xp xn tap6 tap11 pp6 pn6 pbias vdd vss gruvane_preamp
vpp6 pp6 0 {cmfirst}
vpn6 pn6 0 {cmfirst}
xpre7 xp xn tap7 tap10 pp7 pn7 pbias vdd vss gruvane_preamp
vpp7 pp7 0 {cmfirst}
vpn7 pn7 0 {cmfirst}
xpre8 xp xn tap8 tap9 pp8 pn8 pbias vdd vss gruvane_preamp
vpp8 pp8 0 {cmfirst}
vpn8 pn8 0 {cmfirst}
xpre9 xp xn tap9 tap8 pp9 pn9 pbias vdd vss gruvane_preamp
vpp9 pp9 0 {cmfirst}
vpn9 pn9 0 {cmfirst}
xpre10 xp xn tap10 tap7 pp10 pn10 pbias vdd vss gruvane_preamp
vpp10 pp10 0 {cmfirst}
vpn10 pn10 0 {cmfirst}
xpre11 xp xn tap11 tap6 pp11 pn11 pbias vdd vss gruvane_preamp
vpp11 pp11 0 {cmfirst}
vpn11 pn11 0 {cmfirst}
xpre12 xp xn tap12 tap5 pp12 pn12 pbias vdd vss gruvane_preamp
vpp12 pp12 0 {cmfirst}
vpn12 pn12 0 {cmfirst}
xpre13 xp xn tap13 tap4 pp13 pn13 pbias vdd vss gruvane_preamp
vpp13 pp13 0 {cmfirst}
vpn13 pn13 0 {cmfirst}
xpre14 xp xn tap14 tap3 pp14 pn14 pbias vdd vss gruvane_preamp
vpp14 pp14 0 {cmfirst}
vpn14 pn14 0 {cmfirst}
xpre15 xp xn tap15 tap2 pp15 pn15 pbias vdd vss gruvane_preamp
vpp15 pp15 0 {cmfirst}
vpn15 pn15 0 {cmfirst}
xpre16 xp xn tap16 tap1 pp16 pn16 pbias vdd vss gruvane_preamp
vpp16 pp16 0 {cmfirst}
vpn16 pn16 0 {cmfirst}

* interface amplifiers on the taps as in the array, outputs held at their own common mode, and copies
* whose outputs stand apart by the voltage apart, for the load that the amplifier presents while on
xedgetop xp xn tap16 tap1 tap15 tap2 ptop ntop pbias nbias vdd vss gruvane_interface
vptop ptop 0 {cminterface}
vntop ntop 0 {cminterface}
xedgebot xp xn tap1 tap16 tap2 tap15 pbot nbot pbias nbias vdd vss gruvane_interface
vpbot pbot 0 {cminterface}
vnbot nbot 0 {cminterface}
xaparttop xp xn tap16 tap1 tap15 tap2 paparttop naparttop pbias nbias vdd vss gruvane_interface
vpaparttop paparttop 0 {cminterface + apart/2}
vnaparttop naparttop 0 {cminterface - apart/2}
xapartbot xp xn tap1 tap16 tap2 tap15 papartbot napartbot pbias nbias vdd vss gruvane_interface
vpapartbot papartbot 0 {cminterface + apart/2}
vnapartbot napartbot 0 {cminterface - apart/2}

* gain amplifiers on the same sweep about the first stage's output common mode, outputs held at the
* array's output common mode
vcmg cmg 0 {cmfirst}
egp gp cmg sweep 0 0.5
egn gn cmg sweep 0 -0.5
xgain1 gp gn gp1 gn1 pbias vdd vss gruvane_gain
vgp1 gp1 0 {cmout}
vgn1 gn1 0 {cmout}
xgain2 gp gn gp2 gn2 pbias vdd vss gruvane_gain
vgp2 gp2 0 {cmout}
vgn2 gn2 0 {cmout}
xgain3 gp gn gp3 gn3 pbias vdd vss gruvane_gain
vgp3 gp3 0 {cmout}
vgn3 gn3 0 {cmout}
xgain4 gp gn gp4 gn4 pbias vdd vss gruvane_gain
vgp4 gp4 0 {cmout}
vgn4 gn4 0 {cmout}
xgain5 gp gn gp5 gn5 pbias vdd vss gruvane_gain
vgp5 gp5 0 {cmout}
vgn5 gn5 0 {cmout}
xgain6 gp gn gp6 gn6 pbias vdd vss gruvane_gain
vgp6 gp6 0 {cmout}
vgn6 gn6 0 {cmout}
xgain7 gp gn gp7 gn7 pbias vdd vss gruvane_gain
vgp7 gp7 0 {cmout}
vgn7 gn7 0 {cmout}
xgain8 gp gn gp8 gn8 pbias vdd vss gruvane_gain
vgp8 gp8 0 {cmout}
vgn8 gn8 0 {cmout}
xgain9 gp gn gp9 gn9 pbias vdd vss gruvane_gain
vgp9 gp9 0 {cmout}
vgn9 gn9 0 {cmout}
xgain10 gp gn gp10 gn10 pbias vdd vss gruvane_gain
vgp10 gp10 0 {cmout}
vgn10 gn10 0 {cmout}
xgain11 gp gn gp11 gn11 pbias vdd vss gruvane_gain
vgp11 gp11 0 {cmout}
vgn11 gn11 0 {cmout}
xgain12 gp gn gp12 gn12 pbias vdd vss gruvane_gain
vgp12 gp12 0 {cmout}
vgn12 gn12 0 {cmout}
xgain13 gp gn gp13 gn13 pbias vdd vss gruvane_gain
vgp13 gp13 0 {cmout}
vgn13 gn13 0 {cmout}
xgain14 gp gn gp14 gn14 pbias vdd vss gruvane_gain
vgp14 gp14 0 {cmout}
vgn14 gn14 0 {cmout}
xgain15 gp gn gp15 gn15 pbias vdd vss gruvane_gain
vgp15 gp15 0 {cmout}
vgn15 gn15 0 {cmout}
xgain16 gp gn gp16 gn16 pbias vdd vss gruvane_gain
vgp16 gp16 0 {cmout}
vgn16 gn16 0 {cmout}

* array with its amplifiers off, tails at vdd and sinks and equalisers at vss, so only its resistors
* remain; the two stages meet only at gates, so one test current goes into each stage at a time
voff_in off_in 0 {cmheld}
xoff off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in off_in
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31
+ vss vdd vss vdd vss gruvane_array
iinf1 0 xoff.fp1 0
iinf8 0 xoff.fp8 0
iinf17 0 xoff.fptop 0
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
let iaparttop = i(vpaparttop) - i(vnaparttop)
let iapartbot = i(vpapartbot) - i(vnapartbot)
let g1 = i(vgp1) - i(vgn1)
let g2 = i(vgp2) - i(vgn2)
let g3 = i(vgp3) - i(vgn3)
let g4 = i(vgp4) - i(vgn4)
let g5 = i(vgp5) - i(vgn5)
let g6 = i(vgp6) - i(vgn6)
let g7 = i(vgp7) - i(vgn7)
let g8 = i(vgp8) - i(vgn8)
let g9 = i(vgp9) - i(vgn9)
let g10 = i(vgp10) - i(vgn10)
let g11 = i(vgp11) - i(vgn11)
let g12 = i(vgp12) - i(vgn12)
let g13 = i(vgp13) - i(vgn13)
let g14 = i(vgp14) - i(vgn14)
let g15 = i(vgp15) - i(vgn15)
let g16 = i(vgp16) - i(vgn16)
wrdata amplifiers.dat i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 itop ibot iaparttop iapartbot g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16

* one injection at a time into each stage of the array that is off; a string variable, because each
* op makes a new current plot that hides the vectors of the last one
set inject = 10e-6
echo "inject_a = $inject"
alter iinf1 dc = $inject
alter iin1 dc = $inject
op
wrdata first1.dat v(xoff.fpbot) v(xoff.fp1) v(xoff.fp2) v(xoff.fp3) v(xoff.fp4) v(xoff.fp5) v(xoff.fp6) v(xoff.fp7) v(xoff.fp8) v(xoff.fp9) v(xoff.fp10) v(xoff.fp11) v(xoff.fp12) v(xoff.fp13) v(xoff.fp14) v(xoff.fp15) v(xoff.fp16) v(xoff.fptop)
wrdata second1.dat v(xoff.opbot) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(op16) v(op17) v(op18) v(op19) v(op20) v(op21) v(op22) v(op23) v(op24) v(op25) v(op26) v(op27) v(op28) v(op29) v(op30) v(op31) v(xoff.optop)
alter iinf1 dc = 0
alter iin1 dc = 0
alter iinf8 dc = $inject
alter iin16 dc = $inject
op
wrdata first8.dat v(xoff.fpbot) v(xoff.fp1) v(xoff.fp2) v(xoff.fp3) v(xoff.fp4) v(xoff.fp5) v(xoff.fp6) v(xoff.fp7) v(xoff.fp8) v(xoff.fp9) v(xoff.fp10) v(xoff.fp11) v(xoff.fp12) v(xoff.fp13) v(xoff.fp14) v(xoff.fp15) v(xoff.fp16) v(xoff.fptop)
wrdata second16.dat v(xoff.opbot) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(op16) v(op17) v(op18) v(op19) v(op20) v(op21) v(op22) v(op23) v(op24) v(op25) v(op26) v(op27) v(op28) v(op29) v(op30) v(op31) v(xoff.optop)
alter iinf8 dc = 0
alter iin16 dc = 0
alter iinf17 dc = $inject
alter iin31 dc = $inject
op
wrdata first17.dat v(xoff.fpbot) v(xoff.fp1) v(xoff.fp2) v(xoff.fp3) v(xoff.fp4) v(xoff.fp5) v(xoff.fp6) v(xoff.fp7) v(xoff.fp8) v(xoff.fp9) v(xoff.fp10) v(xoff.fp11) v(xoff.fp12) v(xoff.fp13) v(xoff.fp14) v(xoff.fp15) v(xoff.fp16) v(xoff.fptop)
wrdata second31.dat v(xoff.opbot) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13) v(op14) v(op15) v(op16) v(op17) v(op18) v(op19) v(op20) v(op21) v(op22) v(op23) v(op24) v(op25) v(op26) v(op27) v(op28) v(op29) v(op30) v(op31) v(xoff.optop)
.endc
