bias start-up under the converter's own load, from supply ramps of 10 ns and 10 us

* klu keeps the two long transients of the extracted array near a minute
.option klu

* the extracted array leaves a floating body node at every resistor unit, which the netlist ties
* down through 1e15 ohm only; 1e12 ohm from every node keeps the matrix well conditioned
.option rshunt=1e12

* supply, a steady level for the operating point, then each ramp in turn
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
vss vss 0 0
xbias pbias nbias vdd vss gruvane_bias

* clock held low, into 50 ohm
vclk clk_src 0 0
rclk clk_src clk 50
xclock clk trk trk_b hld eq strobe clk_enc pbias nbias vdd vss gruvane_clock
cenc clk_enc 0 10f

* both inputs at the common mode, 50 ohm a side
vinp vinp_src 0 0.75
vinn vinn_src 0 0.75
rinp vinp_src vinp 50
rinn vinn_src vinn 50
xth vinp vinn xp xn trk trk_b hld vdd vss nbias gruvane_th

* ladder ends through the reference's output resistance, scaled with the supply and set from the
* operating point
ert vrt_src 0 vdd 0 0.44
rrt vrt_src vrt 5
erb vrb_src 0 vdd 0 0.16
rrb vrb_src vrb 5
xladder vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 gruvane_ladder

* comparators left out: they take neither pbias nor nbias, and their inputs are a few fF on the
* array outputs
xarray xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 eq pbias nbias vdd vss gruvane_array

* thermal voltage at the simulated temperature, for the conducting-state check
bthermal thermal 0 v = 8.617333e-5*(temper + 273.15)

.control
op
let cm = (v(xp) + v(xn))/2
let top = (cm + 0.17)/v(vdd)
let bottom = (cm - 0.17)/v(vdd)
alter ert gain = top
alter erb gain = bottom

* dc reference at full supply
op
let vref_dc = v(xbias.xcore.source)
let idc = -i(vdd)
let vsupply = v(vdd)
set vref_dc = "$&vref_dc"
set idc = "$&idc"
set vsupply = "$&vsupply"
let supply_ma = idc*1e3
echo "supply_ma = $&supply_ma"

* the resistor of a conducting beta multiplier carries n ut ln 4, with n between 1 and 3 from weak
* to moderate inversion; the state with no current carries nothing
let ratio = vref_dc/(v(thermal)*ln(4))
echo "resistor_drop_ut = $&ratio"
if ratio lt 1 or ratio gt 3
  echo "error: bias not in its conducting state, resistor drop $&vref_dc V"
  quit 1
end

* the reference current is read from its resistor, whose voltage is proportional to it; the supply
* current is that of the whole load, which the tails of both stages dominate; steps of 2 and 10 ns
* in place of 20 and 50 ns moved the settling times by 0.02 us at most
save v(xbias.xcore.source) i(vdd)
alter @vdd[pwl] = [ 0 0 10n $vsupply 1 $vsupply ]
tran 20n 6u
let error = abs(v(xbias.xcore.source)/$vref_dc - 1)
let supply_error = abs(-i(vdd)/$idc - 1)
let end_fast = error[length(time) - 1]
let settle_fast = (vecmax((error gt 0.02) * (time ge 9.5n) * time) - 9.5n)*1e6
let supply_fast = (vecmax((supply_error gt 0.02) * (time ge 9.5n) * time) - 9.5n)*1e6
set end_fast = "$&end_fast"
set settle_fast = "$&settle_fast"
set supply_fast = "$&supply_fast"

alter @vdd[pwl] = [ 0 0 10u $vsupply 1 $vsupply ]
tran 50n 16u
let error = abs(v(xbias.xcore.source)/$vref_dc - 1)
let supply_error = abs(-i(vdd)/$idc - 1)
let end_slow = error[length(time) - 1]
let settle_slow = (vecmax((error gt 0.02) * (time ge 9.5u) * time) - 9.5u)*1e6
let supply_slow = (vecmax((supply_error gt 0.02) * (time ge 9.5u) * time) - 9.5u)*1e6
let end_fast = $end_fast
let settle_fast = $settle_fast
let supply_fast = $supply_fast

if end_fast gt 0.02 or end_slow gt 0.02
  echo "error: a ramp ends away from the dc current, by $&end_fast and $&end_slow"
  quit 1
end

* a current never outside 2% after the supply reaches 95% has settled at that instant
let settle_fast = (settle_fast + abs(settle_fast))/2
let settle_slow = (settle_slow + abs(settle_slow))/2
let supply_fast = (supply_fast + abs(supply_fast))/2
let supply_slow = (supply_slow + abs(supply_slow))/2
let settle = settle_fast
if settle_slow gt settle_fast
  let settle = settle_slow
end
echo "supply_settle_fast_us = $&supply_fast"
echo "supply_settle_slow_us = $&supply_slow"
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"
echo "settle_us = $&settle"
.endc
.end
