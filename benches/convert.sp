* convert, second pass: the converting run with the encoder, ladder set from the first pass

.param fin={3/32/period} asig={0.5*fullscale*10**(-0.5/20)} phase=0.3
.param nsettle=8
.param tstair={tedge0 + (nsettle + nrecord)*period}
.csparam tstop={tedge0 + (nsettle + nrecord + nstair + 2.75)*period}

* sine record or a staircase through the code centres with steps at mid-track (nrecord and nstair
* from the driver)
bvd vd 0 v = {time < tstair - period/2 ? asig*sin(2*pi*fin*(time - tedge0 - thdelay) + phase - 2*pi*fin*nsettle*period) :
+ (((floor((time - tstair)/period + 0.5) + min(1, ((time - tstair)/period + 0.5 - floor((time - tstair)/period + 0.5))/0.025) - 1) - 15.5)*lsbheld - thoffset)/thgain}

* encoder under icarus, two-cycle latency
vrst rst_src 0 pwl(0 0 {tedge0 + period/2} 0 {tedge0 + period/2 + 50p} {vdd})
aread [clk_enc rst_src therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0] [d_clk d_rst d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23 d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] read
.model read adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aenc [d_clk d_rst d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23 d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] [d_code4 d_code3 d_code2 d_code1 d_code0] null encoder
.model encoder d_cosim(simulation="ivlng" sim_args=["./encoder.vvp"] delay=10p)
awrite [d_code0 d_code1 d_code2 d_code3 d_code4] [code0 code1 code2 code3 code4] write
.model write dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)

.control
save v(vd) v(clk) v(vdd) v(vrt) v(vrb) v(xadc.strobe) v(xadc.nbias) v(xadc.xbias.xcore.source) i(vdd) i(vrt)
+ v(code0) v(code1) v(code2) v(code3) v(code4) therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30

* 8 settling cycles, the sine record or the staircase, 2 cycles of latency
tran 25p $&tstop

let vref_first_v = v(xadc.xbias.xcore.source)[0]
echo "vref_first_v = $&vref_first_v"

* record window: edges 8 to 40
let supply_power = -v(vdd)*i(vdd)
let ladder_power = -(v(vrt) - v(vrb))*i(vrt)
meas tran supply_avg avg supply_power from=34n to=162n
meas tran ladder_avg avg ladder_power from=34n to=162n
let power_mw = 1000*(supply_avg + ladder_avg)
echo "power_mw = $&power_mw"
meas tran nbias_pp pp v(xadc.nbias) from=34n to=162n
let nbias_ripple_mv = 1000*nbias_pp
echo "nbias_ripple_mv = $&nbias_ripple_mv"
let half = v(vdd)[0]/2
meas tran strobe_delay trig v(clk) val=$&half rise=10 targ v(xadc.strobe) val=$&half rise=10
let strobe_delay_ns = 1e9*strobe_delay
echo "strobe_delay_ns = $&strobe_delay_ns"

set wr_singlescale
set wr_vecnames
wrdata convert.txt v(vd) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
.endc
