* converter, supplies, ladder ends, clock and input ports, shared by both passes of convert

.param period=4n tedge0=2n vcm=0.75 fullscale=0.8

* klu and reltol 1e-3: a 40 ns stretch of the converting run took 98 s against 227 s with the sparse
* solver and reltol 1e-4, and the 300 ns run at typical would not finish in 20 minutes otherwise
* trapezoidal integration in place of the configuration's gear, for run time (convert.sp says what
* it changed in the codes); the held gain moved by 0.08% and the sampling delay by 2 ps at typical
.option klu reltol=1e-3 method=trap

* the extracted array leaves a floating body node at every resistor unit, which the netlist ties
* down through 1e15 ohm only; 1e12 ohm from every node keeps the matrix well conditioned
.option rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0

* ladder ends, off-chip reference through its output resistance
vrt vrt_src 0 {vrt}
rrt vrt_src vrt 5
vrb vrb_src 0 {vrb}
rrb vrb_src vrb 5

* clock, 50 ps edges into 50 ohm
vclk clk_src 0 pulse(0 {vdd} {tedge0 - 25p} 50p 50p {period/2 - 50p} {period})
rclk clk_src clk 50

* differential input v(vd) from each pass, 50 ohm a side
bvinp vinp_src 0 v = {vcm} + 0.5*v(vd)
bvinn vinn_src 0 v = {vcm} - 0.5*v(vd)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

xadc vinp vinn vrt vrb clk clk_enc therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 vdd vss gruvane_adc

* latches start reset
.nodeset v(therm0)=0
.nodeset v(therm1)=0
.nodeset v(therm2)=0
.nodeset v(therm3)=0
.nodeset v(therm4)=0
.nodeset v(therm5)=0
.nodeset v(therm6)=0
.nodeset v(therm7)=0
.nodeset v(therm8)=0
.nodeset v(therm9)=0
.nodeset v(therm10)=0
.nodeset v(therm11)=0
.nodeset v(therm12)=0
.nodeset v(therm13)=0
.nodeset v(therm14)=0
.nodeset v(therm15)=0
.nodeset v(therm16)=0
.nodeset v(therm17)=0
.nodeset v(therm18)=0
.nodeset v(therm19)=0
.nodeset v(therm20)=0
.nodeset v(therm21)=0
.nodeset v(therm22)=0
.nodeset v(therm23)=0
.nodeset v(therm24)=0
.nodeset v(therm25)=0
.nodeset v(therm26)=0
.nodeset v(therm27)=0
.nodeset v(therm28)=0
.nodeset v(therm29)=0
.nodeset v(therm30)=0
