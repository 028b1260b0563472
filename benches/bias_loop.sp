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

* design reference current per branch at each corner's supply, in uA
vdesign design 0 {vdd < 1.1 ? 7.6 : (vdd > 1.3 ? 15.3 : 10.8)}

.control
op
let iref = -i(vdd)/2*1e6
let design = v(design)
let ratio = iref/design
echo "iref_ua = $&iref"
if ratio lt 0.8 or ratio gt 1.2
  echo "error: bias not in its conducting state, iref $&iref uA against $&design uA"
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
