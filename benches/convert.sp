* convert, second pass: the converting run, ladder set from the first pass

* trtol 7 with trapezoidal integration (convert_ports.sp): gear needed 3, since at 7 a sample 1 mV above
* the top threshold converted to 30 at typical. Trapezoidal at 7 gave the codes of gear at 3 in the
* records at slow_cold and fast_hot and in the staircase at typical; in the record at typical one
* sample, whose ideal code is 4, converted to 4 against gear's 3
.option trtol=7

.param fin={3/32/period} asig={0.5*fullscale*10**(-0.5/20)} phase=0.3
.param tstair={tedge0 + (nsettle + nrecord)*period}
.csparam tstop={tedge0 + (nsettle + nrecord + nstair + 1.75)*period}
.csparam tfirst={tedge0 + nsettle*period} tlast={tedge0 + (nsettle + nrecord + nstair)*period}

* sine record or a staircase through the code centres with steps at mid-track (nsettle, nrecord and
* nstair from the driver)
bvd vd 0 v = {time < tstair - period/2 ? asig*sin(2*pi*fin*(time - tedge0 - thdelay) + phase - 2*pi*fin*nsettle*period) :
+ (((floor((time - tstair)/period + 0.5) + min(1, ((time - tstair)/period + 0.5 - floor((time - tstair)/period + 0.5))/0.025) - 1) - 15.5)*lsbheld - thoffset)/thgain}

* encoder reset, released at this time by the replay in convert.py
.csparam trelease={tedge0 + period/2 + 50p}

.control
save v(vd) v(clk) v(vdd) v(vrt) v(vrb) v(xadc.strobe) v(xadc.nbias) v(xadc.xbias.xcore.source) i(vdd) i(vrt)
+ v(clk_enc) therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30

* settling cycles, the sine record or the staircase, then the latency until the last code is read
* 2.5 periods after its edge; steps may grow to 50 ps, since half of the trapezoidal steps sat at the
* default limit of 25 ps in the quiet part of each cycle
tran 25p $&tstop 0 50p
rusage traniter tranpoints accept rejected trantime

let vref_first_v = v(xadc.xbias.xcore.source)[0]
echo "vref_first_v = $&vref_first_v"
let reset_release_ns = 1e9*trelease
echo "reset_release_ns = $&reset_release_ns"

* record window: the 32 cycles after the settling
let supply_power = -v(vdd)*i(vdd)
let ladder_power = -(v(vrt) - v(vrb))*i(vrt)
meas tran supply_avg avg supply_power from=$&tfirst to=$&tlast
meas tran ladder_avg avg ladder_power from=$&tfirst to=$&tlast
let power_mw = 1000*(supply_avg + ladder_avg)
echo "power_mw = $&power_mw"
meas tran nbias_pp pp v(xadc.nbias) from=$&tfirst to=$&tlast
let nbias_ripple_mv = 1000*nbias_pp
echo "nbias_ripple_mv = $&nbias_ripple_mv"
let half = v(vdd)[0]/2
meas tran strobe_delay trig v(clk) val=$&half rise=10 targ v(xadc.strobe) val=$&half rise=10
let strobe_delay_ns = 1e9*strobe_delay
echo "strobe_delay_ns = $&strobe_delay_ns"

set wr_singlescale
set wr_vecnames
wrdata convert.txt v(vd) v(clk) v(clk_enc) therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
.endc
