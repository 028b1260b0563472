* convert, first pass: held gain, offset, common mode and sampling delay of the T/H in the converter

* nominal ladder for this pass
.param vrt=0.53 vrb=0.19

* +fs/2, -fs/2 after a step, -fs/2 repeated, +fs/2 after a step, +fs/4, -fs/4 and 0 at the edges
* 0 to 6, changed at the falling edges, then a 0.1 V/ns ramp through zero at edge 7
vchar vd 0 pwl(0 0.4 {tedge0 + 0.5*period} 0.4 {tedge0 + 0.5*period + 100p} -0.4
+ {tedge0 + 2.5*period} -0.4 {tedge0 + 2.5*period + 100p} 0.4
+ {tedge0 + 3.5*period} 0.4 {tedge0 + 3.5*period + 100p} 0.2
+ {tedge0 + 4.5*period} 0.2 {tedge0 + 4.5*period + 100p} -0.2
+ {tedge0 + 5.5*period} -0.2 {tedge0 + 5.5*period + 100p} 0
+ {tedge0 + 6.5*period} 0 {tedge0 + 7*period - 2n} -0.2 {tedge0 + 7*period + 2n} 0.2)

.control
save v(vdd) v(vd) v(clk) v(xadc.xp) v(xadc.xn) v(xadc.strobe) v(xadc.xbias.xcore.source)

* bias reference at the operating point
op
let vref_op_v = v(xadc.xbias.xcore.source)
echo "vref_op_v = $&vref_op_v"

tran 25p 34n
rusage traniter tranpoints accept rejected trantime
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(vd) v(clk) v(xadc.xp) v(xadc.xn) v(xadc.strobe)
.endc
