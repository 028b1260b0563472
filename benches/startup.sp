bias start-up from supply ramps of 10 ns and 10 us

* dc reference on a steady supply, and one bias on each ramp
xsteady pbias_steady nbias_steady vdd_steady 0 gruvane_bias
vsteady vdd_steady 0 {vdd}
xfast pbias_fast nbias_fast vdd_fast 0 gruvane_bias
vfast vdd_fast 0 pwl(0 0 10n {vdd})
xslow pbias_slow nbias_slow vdd_slow 0 gruvane_bias
vslow vdd_slow 0 pwl(0 0 10u {vdd})

* design reference current per branch at each corner's supply, in uA
vdesign design 0 {vdd < 1.1 ? 7.6 : (vdd > 1.3 ? 15.3 : 10.8)}

.control
op
let iref = -i(vsteady)/2*1e6
let design = v(design)
let ratio = iref/design
echo "iref_ua = $&iref"
if ratio lt 0.8 or ratio gt 1.2
  echo "error: bias not in its conducting state, iref $&iref uA against $&design uA"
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
