* model, block pass: ladder taps, T/H tracking response and noise with the array on its output, both
* stages' output common mode and the array's output noise at mid-scale (vrt, vrb and the held common
* mode cmheld from the T/H pass)
.param vcm_in=0.75

* the extracted array leaves a floating body node at every resistor unit, which the netlist ties
* down through 1e15 ohm only; 1e12 ohm from every node keeps the matrix well conditioned
* no klu here, because it breaks .noise
.option rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
xbias pbias nbias vdd vss gruvane_bias

* ladder ends straight from the sources
vrt vrt 0 {vrt}
vrb vrb 0 {vrb}
xladder vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 gruvane_ladder

* T/H in track, equalisers open as for the last part of track
vtrk trk 0 {vdd}
vtrkb trk_b 0 0
vhld hld 0 0
veq eq 0 0
vstrobe strobe 0 0

* differential input through 50 ohm a side
vdiff vd 0 dc 0 ac 1
bvinp vinp_src 0 v = {vcm_in} + 0.5*v(vd)
bvinn vinn_src 0 v = {vcm_in} - 0.5*v(vd)
rinp vinp_src vinp 50
rinn vinn_src vinn 50
xth vinp vinn thp thn trk trk_b hld vdd vss nbias gruvane_th

* array input, from the t/h first and forced at the held common mode for the output noise
rthp thp xp 1m
rthn thn xn 1m
vcmf cmf 0 {cmheld}
vsweep sweep 0 dc 0 ac 1
efp fp cmf sweep 0 0.5
efn fn cmf sweep 0 -0.5
rfp fp xp 1e12
rfn fn xn 1e12

xarray xp xn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31
+ eq pbias nbias vdd vss gruvane_array

* comparators in reset on the array outputs, as in the converter
xcmp1 op1 on1 strobe q1 vdd vss gruvane_comparator
xcmp2 op2 on2 strobe q2 vdd vss gruvane_comparator
xcmp3 op3 on3 strobe q3 vdd vss gruvane_comparator
xcmp4 op4 on4 strobe q4 vdd vss gruvane_comparator
xcmp5 op5 on5 strobe q5 vdd vss gruvane_comparator
xcmp6 op6 on6 strobe q6 vdd vss gruvane_comparator
xcmp7 op7 on7 strobe q7 vdd vss gruvane_comparator
xcmp8 op8 on8 strobe q8 vdd vss gruvane_comparator
xcmp9 op9 on9 strobe q9 vdd vss gruvane_comparator
xcmp10 op10 on10 strobe q10 vdd vss gruvane_comparator
xcmp11 op11 on11 strobe q11 vdd vss gruvane_comparator
xcmp12 op12 on12 strobe q12 vdd vss gruvane_comparator
xcmp13 op13 on13 strobe q13 vdd vss gruvane_comparator
xcmp14 op14 on14 strobe q14 vdd vss gruvane_comparator
xcmp15 op15 on15 strobe q15 vdd vss gruvane_comparator
xcmp16 op16 on16 strobe q16 vdd vss gruvane_comparator
xcmp17 op17 on17 strobe q17 vdd vss gruvane_comparator
xcmp18 op18 on18 strobe q18 vdd vss gruvane_comparator
xcmp19 op19 on19 strobe q19 vdd vss gruvane_comparator
xcmp20 op20 on20 strobe q20 vdd vss gruvane_comparator
xcmp21 op21 on21 strobe q21 vdd vss gruvane_comparator
xcmp22 op22 on22 strobe q22 vdd vss gruvane_comparator
xcmp23 op23 on23 strobe q23 vdd vss gruvane_comparator
xcmp24 op24 on24 strobe q24 vdd vss gruvane_comparator
xcmp25 op25 on25 strobe q25 vdd vss gruvane_comparator
xcmp26 op26 on26 strobe q26 vdd vss gruvane_comparator
xcmp27 op27 on27 strobe q27 vdd vss gruvane_comparator
xcmp28 op28 on28 strobe q28 vdd vss gruvane_comparator
xcmp29 op29 on29 strobe q29 vdd vss gruvane_comparator
xcmp30 op30 on30 strobe q30 vdd vss gruvane_comparator
xcmp31 op31 on31 strobe q31 vdd vss gruvane_comparator

.control
set wr_singlescale
set wr_vecnames

op
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let tap = v(tap$k)
  echo "tap$k = $&tap"
end
let th_cm_track_v = (v(thp) + v(thn))/2
echo "th_cm_track_v = $&th_cm_track_v"

* tracking response at the array input
ac dec 40 1meg 100g
let th_response = mag(v(thp) - v(thn))
wrdata th_ac.dat th_response

* noise of the tracking T/H on its hold node
noise v(thp, thn) vdiff dec 20 1k 100g
setplot noise1
wrdata th_noise.dat onoise_spectrum

* array alone, forced at mid-scale, output noise at the middle transition
setplot const
alter rthp = 1e12
alter rthn = 1e12
alter rfp = 1m
alter rfn = 1m
op
let cm_first_v = (v(xarray.fp8) + v(xarray.fn8))/2
echo "cm_first_v = $&cm_first_v"
let cm_interface_v = (v(xarray.fptop) + v(xarray.fntop) + v(xarray.fpbot) + v(xarray.fnbot))/4
echo "cm_interface_v = $&cm_interface_v"
let cm_out_v = (v(op16) + v(on16))/2
echo "cm_out_v = $&cm_out_v"
noise v(op16, on16) vsweep dec 20 1k 100g
setplot noise3
wrdata array_noise.dat onoise_spectrum
.endc
