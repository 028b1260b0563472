bias start-up from supply ramps of 10 ns and 10 us

* dc reference on a steady supply, and one bias on each ramp
xsteady pbias_steady nbias_steady vdd_steady 0 gruvane_bias
vsteady vdd_steady 0 {vdd}
xfast pbias_fast nbias_fast vdd_fast 0 gruvane_bias
vfast vdd_fast 0 pwl(0 0 10n {vdd})
xslow pbias_slow nbias_slow vdd_slow 0 gruvane_bias
vslow vdd_slow 0 pwl(0 0 10u {vdd})

* thermal voltage at the simulated temperature, for the conducting-state check
bthermal thermal 0 v = 8.617333e-5*(temper + 273.15)

.control
op
let iref = -i(vsteady)/2*1e6
* the resistor of a conducting beta multiplier carries n ut ln 4, with n between 1 and 3 from weak
* to moderate inversion; the state with no current carries nothing
let drop = v(xsteady.xcore.source)
let ratio = drop/(v(thermal)*ln(4))
echo "iref_ua = $&iref"
echo "resistor_drop_ut = $&ratio"
if ratio lt 1 or ratio gt 3
  echo "error: bias not in its conducting state, resistor drop $&drop V"
  quit 1
end

set idc = "$&iref"

save i(vfast) i(vslow)
tran 2n 15u
let t = time
let iref = $idc

* supply at 95% at 9.5 ns and 9.5 us
let error_fast = abs(-i(vfast)/2*1e6/iref - 1)
let error_slow = abs(-i(vslow)/2*1e6/iref - 1)
let last = length(t) - 1
let end_fast = error_fast[last]
let end_slow = error_slow[last]
if end_fast gt 0.02 or end_slow gt 0.02
  echo "error: a ramp ends away from the dc current, by $&end_fast and $&end_slow"
  quit 1
end
let late_fast = (error_fast gt 0.02) * (t ge 9.5n) * t
let late_slow = (error_slow gt 0.02) * (t ge 9.5u) * t
let settle_fast = vecmax(late_fast) - 9.5n
let settle_slow = vecmax(late_slow) - 9.5u
let settle_fast = settle_fast * 1e6
let settle_slow = settle_slow * 1e6
if settle_fast lt 0
  let settle_fast = 0
end
if settle_slow lt 0
  let settle_slow = 0
end
let settle = settle_fast
if settle_slow gt settle_fast
  let settle = settle_slow
end
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"
echo "settle_us = $&settle"
.endc
.end
