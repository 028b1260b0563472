bias loop gain at dc, loop opened at the pmos mirror gate

* the inductor closes the loop at dc and the capacitor drives the opened gate at ac
xcore pbias nbias mirror vdd 0 gruvane_bias_core
lbreak pbias mirror 1e6
cinject drive mirror 1
vdrive drive 0 dc 0 ac 1
vdd vdd 0 {vdd}

* closed cell on its own supply, for the operating point the opened loop must reproduce
xclosed pbias_closed nbias_closed vdd_closed 0 gruvane_bias
vclosed vdd_closed 0 {vdd}

* thermal voltage at the simulated temperature, for the conducting-state check
bthermal thermal 0 v = 8.617333e-5*(temper + 273.15)

.control
op
let iref = -i(vdd)/2*1e6
* the resistor of a conducting beta multiplier carries n ut ln 4, with n between 1 and 3 from weak
* to moderate inversion; the state with no current carries nothing
let drop = v(xcore.source)
let ratio = drop/(v(thermal)*ln(4))
echo "iref_ua = $&iref"
echo "resistor_drop_ut = $&ratio"
if ratio lt 1 or ratio gt 3
  echo "error: bias not in its conducting state, resistor drop $&drop V"
  quit 1
end
let offset = abs(v(pbias) - v(pbias_closed))
if offset gt 2m
  echo "error: opened loop at another operating point, pbias off by $&offset"
  quit 1
end
ac dec 10 1 10
let gain = v(pbias)/v(mirror)
let loop_db = db(gain[0])
let loop_ph = cph(gain[0])*180/pi
echo "loop_phase_deg = $&loop_ph"
echo "loop_gain_db = $&loop_db"
.endc
.end
