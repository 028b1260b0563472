* convert, first pass: held levels, common mode and sampling delay of the T/H in the converter

* nominal ladder for this pass
.param vrt=0.53 vrb=0.19

* +fs/2 at edge 0, -fs/2 at edge 1, a 0.1 V/ns ramp through zero at edge 2
vchar vd 0 pwl(0 {fullscale/2} {tedge0 + period/2} {fullscale/2} {tedge0 + period/2 + 100p} {-fullscale/2}
+ {tedge0 + 1.5*period} {-fullscale/2} {tedge0 + 2*period - 2n} -0.2 {tedge0 + 2*period + 2n} 0.2)

.control
save v(xadc.xp) v(xadc.xn) v(xadc.xbias.xcore.source)

* bias reference at the operating point
op
let vref_op_v = v(xadc.xbias.xcore.source)
echo "vref_op_v = $&vref_op_v"

* held values 1.25 ns after each edge, before the track phase
tran 5p 12n
let held = v(xadc.xp) - v(xadc.xn)
let common = (v(xadc.xp) + v(xadc.xn))/2
meas tran held_hi find held at=3.25n
meas tran held_lo find held at=7.25n
meas tran cm_hi find common at=3.25n
meas tran cm_lo find common at=7.25n
meas tran held_ramp find held at=11.25n
let th_gain = (held_hi - held_lo)/0.8
let th_offset = (held_hi + held_lo)/2
let th_cm_v = (cm_hi + cm_lo)/2
let th_span_v = held_hi - held_lo
let th_delay_ps = 1e12*(held_ramp - th_offset)/(th_gain*1e8)
let th_offset_mv = 1000*th_offset
echo "th_gain = $&th_gain"
echo "th_offset_mv = $&th_offset_mv"
echo "th_cm_v = $&th_cm_v"
echo "th_span_v = $&th_span_v"
echo "th_delay_ps = $&th_delay_ps"
.endc
