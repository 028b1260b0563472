gruvane th_hold: held gain, compression and common mode of the T/H with the converter's clock phases

vdd vdd 0 {vdd}
vss vss 0 0
xbias pbias nbias vdd vss gruvane_bias

* clock, 50 ps edges into 50 ohm
vclk clk_src 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclk clk_src clk 50
xclock clk trk trk_b hld strobe clk_enc pbias nbias vdd vss gruvane_clock

* strobe loaded by 31 comparator inverters, clk_enc by the encoder's flip-flops
cstrobe strobe 0 300f
cenc clk_enc 0 20f

* +fs/2, +fs/4, 0, -fs/4 and -fs/2, each changed in track
vd vd 0 pwl(0 0.4 4.1n 0.4 4.2n 0.2 8.1n 0.2 8.2n 0 12.1n 0 12.2n -0.2 16.1n -0.2 16.2n -0.4)
bvinp vinp_src 0 v = 0.75 + 0.5*v(vd)
bvinn vinn_src 0 v = 0.75 - 0.5*v(vd)
rinp vinp_src vinp 50
rinn vinn_src vinn 50
xth vinp vinn xp xn trk trk_b hld vdd vss nbias gruvane_th

* the array's input capacitance at mid-scale
cxp xp 0 300f
cxn xn 0 300f

.control
save v(xp) v(xn)
tran 5p 20n
let x = v(xp) - v(xn)
let common = (v(xp) + v(xn))/2
meas tran held1 find x at=3.4n
meas tran held2 find x at=7.4n
meas tran held4 find x at=15.4n
meas tran held5 find x at=19.4n
meas tran track1 find x at=1.9n
meas tran track5 find x at=17.9n
meas tran cm_held find common at=11.4n
meas tran cm_track find common at=9.9n
let held_gain = (held1 - held5)/0.8
let held_gain_half = (held2 - held4)/0.4
let track_gain = (track1 - track5)/0.8
let compression_pct = 100*(held_gain_half/held_gain - 1)
let pedestal_mv = 1000*(cm_track - cm_held)
echo "held_gain = $&held_gain"
echo "held_gain_half = $&held_gain_half"
echo "track_gain = $&track_gain"
echo "compression_pct = $&compression_pct"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
