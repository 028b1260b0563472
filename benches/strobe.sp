strobe delay and latest comparator decision with 31 comparators on the strobe tree

* clock from a 50 ohm source with 50 ps edges, rising at 1 ns
vclk clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 1.95n 4n)
rclk clk_src clk 50
vdd vdd 0 {vdd}

xbias pbias nbias vdd 0 gruvane_bias
xclock clk trk trk_b hld strobe clk_enc pbias nbias vdd 0 gruvane_clock

* track-and-hold switch loads and the encoder clock load
cload_trk trk 0 50f
cload_trk_b trk_b 0 50f
cload_hld hld 0 50f
cload_enc clk_enc 0 20f

* 1 mV differential at the comparator inputs, sign flipped every period,
* from 20 kohm and 20 fF per side like a preamplifier output
.param vcm = {vdd < 1.1 ? 0.27 : (vdd > 1.3 ? 0.4 : 0.33)}
vsign sign 0 pulse(-1 1 0 10p 10p 3.99n 8n)
ep sp 0 vol='vcm + 0.5m*v(sign)'
en sn 0 vol='vcm - 0.5m*v(sign)'
rp1 sp inp1 20k
rn1 sn inn1 20k
cp1 inp1 0 20f
cn1 inn1 0 20f
xcmp1 inp1 inn1 strobe q1 vdd 0 gruvane_comparator
rp2 sp inp2 20k
rn2 sn inn2 20k
cp2 inp2 0 20f
cn2 inn2 0 20f
xcmp2 inp2 inn2 strobe q2 vdd 0 gruvane_comparator
rp3 sp inp3 20k
rn3 sn inn3 20k
cp3 inp3 0 20f
cn3 inn3 0 20f
xcmp3 inp3 inn3 strobe q3 vdd 0 gruvane_comparator
rp4 sp inp4 20k
rn4 sn inn4 20k
cp4 inp4 0 20f
cn4 inn4 0 20f
xcmp4 inp4 inn4 strobe q4 vdd 0 gruvane_comparator
rp5 sp inp5 20k
rn5 sn inn5 20k
cp5 inp5 0 20f
cn5 inn5 0 20f
xcmp5 inp5 inn5 strobe q5 vdd 0 gruvane_comparator
rp6 sp inp6 20k
rn6 sn inn6 20k
cp6 inp6 0 20f
cn6 inn6 0 20f
xcmp6 inp6 inn6 strobe q6 vdd 0 gruvane_comparator
rp7 sp inp7 20k
rn7 sn inn7 20k
cp7 inp7 0 20f
cn7 inn7 0 20f
xcmp7 inp7 inn7 strobe q7 vdd 0 gruvane_comparator
rp8 sp inp8 20k
rn8 sn inn8 20k
cp8 inp8 0 20f
cn8 inn8 0 20f
xcmp8 inp8 inn8 strobe q8 vdd 0 gruvane_comparator
rp9 sp inp9 20k
rn9 sn inn9 20k
cp9 inp9 0 20f
cn9 inn9 0 20f
xcmp9 inp9 inn9 strobe q9 vdd 0 gruvane_comparator
rp10 sp inp10 20k
rn10 sn inn10 20k
cp10 inp10 0 20f
cn10 inn10 0 20f
xcmp10 inp10 inn10 strobe q10 vdd 0 gruvane_comparator
rp11 sp inp11 20k
rn11 sn inn11 20k
cp11 inp11 0 20f
cn11 inn11 0 20f
xcmp11 inp11 inn11 strobe q11 vdd 0 gruvane_comparator
rp12 sp inp12 20k
rn12 sn inn12 20k
cp12 inp12 0 20f
cn12 inn12 0 20f
xcmp12 inp12 inn12 strobe q12 vdd 0 gruvane_comparator
rp13 sp inp13 20k
rn13 sn inn13 20k
cp13 inp13 0 20f
cn13 inn13 0 20f
xcmp13 inp13 inn13 strobe q13 vdd 0 gruvane_comparator
rp14 sp inp14 20k
rn14 sn inn14 20k
cp14 inp14 0 20f
cn14 inn14 0 20f
xcmp14 inp14 inn14 strobe q14 vdd 0 gruvane_comparator
rp15 sp inp15 20k
rn15 sn inn15 20k
cp15 inp15 0 20f
cn15 inn15 0 20f
xcmp15 inp15 inn15 strobe q15 vdd 0 gruvane_comparator
rp16 sp inp16 20k
rn16 sn inn16 20k
cp16 inp16 0 20f
cn16 inn16 0 20f
xcmp16 inp16 inn16 strobe q16 vdd 0 gruvane_comparator
rp17 sp inp17 20k
rn17 sn inn17 20k
cp17 inp17 0 20f
cn17 inn17 0 20f
xcmp17 inp17 inn17 strobe q17 vdd 0 gruvane_comparator
rp18 sp inp18 20k
rn18 sn inn18 20k
cp18 inp18 0 20f
cn18 inn18 0 20f
xcmp18 inp18 inn18 strobe q18 vdd 0 gruvane_comparator
rp19 sp inp19 20k
rn19 sn inn19 20k
cp19 inp19 0 20f
cn19 inn19 0 20f
xcmp19 inp19 inn19 strobe q19 vdd 0 gruvane_comparator
rp20 sp inp20 20k
rn20 sn inn20 20k
cp20 inp20 0 20f
cn20 inn20 0 20f
xcmp20 inp20 inn20 strobe q20 vdd 0 gruvane_comparator
rp21 sp inp21 20k
rn21 sn inn21 20k
cp21 inp21 0 20f
cn21 inn21 0 20f
xcmp21 inp21 inn21 strobe q21 vdd 0 gruvane_comparator
rp22 sp inp22 20k
rn22 sn inn22 20k
cp22 inp22 0 20f
cn22 inn22 0 20f
xcmp22 inp22 inn22 strobe q22 vdd 0 gruvane_comparator
rp23 sp inp23 20k
rn23 sn inn23 20k
cp23 inp23 0 20f
cn23 inn23 0 20f
xcmp23 inp23 inn23 strobe q23 vdd 0 gruvane_comparator
rp24 sp inp24 20k
rn24 sn inn24 20k
cp24 inp24 0 20f
cn24 inn24 0 20f
xcmp24 inp24 inn24 strobe q24 vdd 0 gruvane_comparator
rp25 sp inp25 20k
rn25 sn inn25 20k
cp25 inp25 0 20f
cn25 inn25 0 20f
xcmp25 inp25 inn25 strobe q25 vdd 0 gruvane_comparator
rp26 sp inp26 20k
rn26 sn inn26 20k
cp26 inp26 0 20f
cn26 inn26 0 20f
xcmp26 inp26 inn26 strobe q26 vdd 0 gruvane_comparator
rp27 sp inp27 20k
rn27 sn inn27 20k
cp27 inp27 0 20f
cn27 inn27 0 20f
xcmp27 inp27 inn27 strobe q27 vdd 0 gruvane_comparator
rp28 sp inp28 20k
rn28 sn inn28 20k
cp28 inp28 0 20f
cn28 inn28 0 20f
xcmp28 inp28 inn28 strobe q28 vdd 0 gruvane_comparator
rp29 sp inp29 20k
rn29 sn inn29 20k
cp29 inp29 0 20f
cn29 inn29 0 20f
xcmp29 inp29 inn29 strobe q29 vdd 0 gruvane_comparator
rp30 sp inp30 20k
rn30 sn inn30 20k
cp30 inp30 0 20f
cn30 inn30 0 20f
xcmp30 inp30 inn30 strobe q30 vdd 0 gruvane_comparator
rp31 sp inp31 20k
rn31 sn inn31 20k
cp31 inp31 0 20f
cn31 inn31 0 20f
xcmp31 inp31 inn31 strobe q31 vdd 0 gruvane_comparator

.ic v(xcmp1.qb)={vdd} v(xcmp2.qb)={vdd} v(xcmp3.qb)={vdd} v(xcmp4.qb)={vdd} v(xcmp5.qb)={vdd} v(xcmp6.qb)={vdd} v(xcmp7.qb)={vdd} v(xcmp8.qb)={vdd} v(xcmp9.qb)={vdd} v(xcmp10.qb)={vdd} v(xcmp11.qb)={vdd} v(xcmp12.qb)={vdd} v(xcmp13.qb)={vdd} v(xcmp14.qb)={vdd} v(xcmp15.qb)={vdd} v(xcmp16.qb)={vdd} v(xcmp17.qb)={vdd} v(xcmp18.qb)={vdd} v(xcmp19.qb)={vdd} v(xcmp20.qb)={vdd} v(xcmp21.qb)={vdd} v(xcmp22.qb)={vdd} v(xcmp23.qb)={vdd} v(xcmp24.qb)={vdd} v(xcmp25.qb)={vdd} v(xcmp26.qb)={vdd} v(xcmp27.qb)={vdd} v(xcmp28.qb)={vdd} v(xcmp29.qb)={vdd} v(xcmp30.qb)={vdd} v(xcmp31.qb)={vdd}

.control
save v(vdd) v(xclock.ramp) v(xclock.det) v(clk) v(strobe) v(trk) v(trk_b) v(hld) v(clk_enc) v(q1) v(q16) v(q31) i(vdd)
tran 5p 13n
let half = v(vdd)[0]/2
meas tran strobe_delay trig v(clk) val=$&half rise=2 targ v(strobe) val=$&half rise=2
meas tran latch_q1 trig v(clk) val=$&half rise=2 targ v(q1) val=$&half td=5n cross=1
meas tran latch_q16 trig v(clk) val=$&half rise=2 targ v(q16) val=$&half td=5n cross=1
meas tran latch_q31 trig v(clk) val=$&half rise=2 targ v(q31) val=$&half td=5n cross=1
meas tran latch3_q1 trig v(clk) val=$&half rise=3 targ v(q1) val=$&half td=9n cross=1
meas tran trk_fall trig v(clk) val=$&half rise=2 targ v(trk) val=$&half fall=2
meas tran trkb_rise trig v(clk) val=$&half rise=2 targ v(trk_b) val=$&half rise=2
meas tran hld_rise trig v(clk) val=$&half rise=2 targ v(hld) val=$&half rise=2
meas tran hld_fall trig v(clk) val=$&half fall=2 targ v(hld) val=$&half fall=2
meas tran trk_rise trig v(clk) val=$&half fall=2 targ v(trk) val=$&half rise=2
meas tran strobe_fall trig v(clk) val=$&half fall=2 targ v(strobe) val=$&half fall=2
meas tran enc_delay trig v(clk) val=$&half rise=2 targ v(clk_enc) val=$&half rise=2
meas tran t_det trig v(clk) val=$&half rise=2 targ v(xclock.det) val=$&half rise=2
let strobe_delay_ns = strobe_delay*1e9
let latest = latch_q1
if latch_q16 gt latest
  let latest = latch_q16
end
if latch_q31 gt latest
  let latest = latch_q31
end
if latch3_q1 gt latest
  let latest = latch3_q1
end
let latch_latest_ns = latest*1e9
let trk_fall_ns = trk_fall*1e9
let trk_b_rise_ns = trkb_rise*1e9
let hld_rise_ns = hld_rise*1e9
let detector_ns = t_det*1e9
meas tran q_low find v(q1) at=8.5n
meas tran q_high find v(q1) at=12.5n
let decision_errors = (q_low gt half) + (q_high lt half)
echo "decision_errors = $&decision_errors"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "latch_latest_ns = $&latch_latest_ns"
echo "trk_fall_ns = $&trk_fall_ns"
echo "trk_b_rise_ns = $&trk_b_rise_ns"
echo "hld_rise_ns = $&hld_rise_ns"
echo "detector_ns = $&detector_ns"
.endc
.end
