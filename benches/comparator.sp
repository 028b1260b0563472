gruvane comparator: 1 mV decisions of the 31 comparators on the strobe tree

* klu, the solver of the other benches, with the same tolerances
.option klu

* the extracted array leaves a floating body node at every resistor unit, which the netlist ties
* down through 1e15 ohm only; 1e12 ohm from every node keeps the matrix well conditioned
.option rshunt=1e12

vdd vdd 0 {vdd}

* clock from 50 ohm with 50 ps edges, rising at 2 and 6 ns
vclk clk_src 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclk clk_src clk 50

xbias pbias nbias vdd 0 gruvane_bias
xclock clk trk trk_b hld eq strobe clk_enc pbias nbias vdd 0 gruvane_clock

* track-and-hold switches, equaliser gates and encoder clock
ctrk trk 0 60f
ctrkb trk_b 0 60f
chld hld 0 30f
* 51 equalisers of 2/0.13 um on both stages and their wiring along the rows
ceq eq 0 350f
cenc clk_enc 0 20f

* array at mid-scale for its output common mode, equalisers open
vrt vrt 0 0.53
vrb vrb 0 0.19
xladder vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 gruvane_ladder
vmid mid 0 0.36
xarray mid mid tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20
+ op21 op22 op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10
+ on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29
+ on30 on31 0 pbias nbias vdd 0 gruvane_array

* 1 mV at the comparator inputs through 6.7 kohm and 40 fF per side (an interpolated output, the array's highest), sign flipped every period
* 3.2 ns after the clock edge, when the next sample reaches the array at every corner
* the source doubles each step for 0.64 ns, about ln 2 of the input time constant, so that the
* inputs reach 1 mV by the next strobe instead of carrying a quarter of the previous sign
vsign sign 0 pwl(0 1 5.2n 1 5.21n -3 5.84n -3 5.85n -1)
ep sp 0 vol='(v(op16) + v(on16))/2 + 0.5m*v(sign)'
en sn 0 vol='(v(op16) + v(on16))/2 - 0.5m*v(sign)'

* comparators on the strobe tree, each with its encoder wire
rp1 sp inp1 6.7k
rn1 sn inn1 6.7k
cp1 inp1 0 40f
cn1 inn1 0 40f
xcmp1 inp1 inn1 strobe q1 vdd 0 gruvane_comparator
cq1 q1 0 10f
rp2 sp inp2 6.7k
rn2 sn inn2 6.7k
cp2 inp2 0 40f
cn2 inn2 0 40f
xcmp2 inp2 inn2 strobe q2 vdd 0 gruvane_comparator
cq2 q2 0 10f
rp3 sp inp3 6.7k
rn3 sn inn3 6.7k
cp3 inp3 0 40f
cn3 inn3 0 40f
xcmp3 inp3 inn3 strobe q3 vdd 0 gruvane_comparator
cq3 q3 0 10f
rp4 sp inp4 6.7k
rn4 sn inn4 6.7k
cp4 inp4 0 40f
cn4 inn4 0 40f
xcmp4 inp4 inn4 strobe q4 vdd 0 gruvane_comparator
cq4 q4 0 10f
rp5 sp inp5 6.7k
rn5 sn inn5 6.7k
cp5 inp5 0 40f
cn5 inn5 0 40f
xcmp5 inp5 inn5 strobe q5 vdd 0 gruvane_comparator
cq5 q5 0 10f
rp6 sp inp6 6.7k
rn6 sn inn6 6.7k
cp6 inp6 0 40f
cn6 inn6 0 40f
xcmp6 inp6 inn6 strobe q6 vdd 0 gruvane_comparator
cq6 q6 0 10f
rp7 sp inp7 6.7k
rn7 sn inn7 6.7k
cp7 inp7 0 40f
cn7 inn7 0 40f
xcmp7 inp7 inn7 strobe q7 vdd 0 gruvane_comparator
cq7 q7 0 10f
rp8 sp inp8 6.7k
rn8 sn inn8 6.7k
cp8 inp8 0 40f
cn8 inn8 0 40f
xcmp8 inp8 inn8 strobe q8 vdd 0 gruvane_comparator
cq8 q8 0 10f
rp9 sp inp9 6.7k
rn9 sn inn9 6.7k
cp9 inp9 0 40f
cn9 inn9 0 40f
xcmp9 inp9 inn9 strobe q9 vdd 0 gruvane_comparator
cq9 q9 0 10f
rp10 sp inp10 6.7k
rn10 sn inn10 6.7k
cp10 inp10 0 40f
cn10 inn10 0 40f
xcmp10 inp10 inn10 strobe q10 vdd 0 gruvane_comparator
cq10 q10 0 10f
rp11 sp inp11 6.7k
rn11 sn inn11 6.7k
cp11 inp11 0 40f
cn11 inn11 0 40f
xcmp11 inp11 inn11 strobe q11 vdd 0 gruvane_comparator
cq11 q11 0 10f
rp12 sp inp12 6.7k
rn12 sn inn12 6.7k
cp12 inp12 0 40f
cn12 inn12 0 40f
xcmp12 inp12 inn12 strobe q12 vdd 0 gruvane_comparator
cq12 q12 0 10f
rp13 sp inp13 6.7k
rn13 sn inn13 6.7k
cp13 inp13 0 40f
cn13 inn13 0 40f
xcmp13 inp13 inn13 strobe q13 vdd 0 gruvane_comparator
cq13 q13 0 10f
rp14 sp inp14 6.7k
rn14 sn inn14 6.7k
cp14 inp14 0 40f
cn14 inn14 0 40f
xcmp14 inp14 inn14 strobe q14 vdd 0 gruvane_comparator
cq14 q14 0 10f
rp15 sp inp15 6.7k
rn15 sn inn15 6.7k
cp15 inp15 0 40f
cn15 inn15 0 40f
xcmp15 inp15 inn15 strobe q15 vdd 0 gruvane_comparator
cq15 q15 0 10f
rp16 sp inp16 6.7k
rn16 sn inn16 6.7k
cp16 inp16 0 40f
cn16 inn16 0 40f
xcmp16 inp16 inn16 strobe q16 vdd 0 gruvane_comparator
cq16 q16 0 10f
rp17 sp inp17 6.7k
rn17 sn inn17 6.7k
cp17 inp17 0 40f
cn17 inn17 0 40f
xcmp17 inp17 inn17 strobe q17 vdd 0 gruvane_comparator
cq17 q17 0 10f
rp18 sp inp18 6.7k
rn18 sn inn18 6.7k
cp18 inp18 0 40f
cn18 inn18 0 40f
xcmp18 inp18 inn18 strobe q18 vdd 0 gruvane_comparator
cq18 q18 0 10f
rp19 sp inp19 6.7k
rn19 sn inn19 6.7k
cp19 inp19 0 40f
cn19 inn19 0 40f
xcmp19 inp19 inn19 strobe q19 vdd 0 gruvane_comparator
cq19 q19 0 10f
rp20 sp inp20 6.7k
rn20 sn inn20 6.7k
cp20 inp20 0 40f
cn20 inn20 0 40f
xcmp20 inp20 inn20 strobe q20 vdd 0 gruvane_comparator
cq20 q20 0 10f
rp21 sp inp21 6.7k
rn21 sn inn21 6.7k
cp21 inp21 0 40f
cn21 inn21 0 40f
xcmp21 inp21 inn21 strobe q21 vdd 0 gruvane_comparator
cq21 q21 0 10f
rp22 sp inp22 6.7k
rn22 sn inn22 6.7k
cp22 inp22 0 40f
cn22 inn22 0 40f
xcmp22 inp22 inn22 strobe q22 vdd 0 gruvane_comparator
cq22 q22 0 10f
rp23 sp inp23 6.7k
rn23 sn inn23 6.7k
cp23 inp23 0 40f
cn23 inn23 0 40f
xcmp23 inp23 inn23 strobe q23 vdd 0 gruvane_comparator
cq23 q23 0 10f
rp24 sp inp24 6.7k
rn24 sn inn24 6.7k
cp24 inp24 0 40f
cn24 inn24 0 40f
xcmp24 inp24 inn24 strobe q24 vdd 0 gruvane_comparator
cq24 q24 0 10f
rp25 sp inp25 6.7k
rn25 sn inn25 6.7k
cp25 inp25 0 40f
cn25 inn25 0 40f
xcmp25 inp25 inn25 strobe q25 vdd 0 gruvane_comparator
cq25 q25 0 10f
rp26 sp inp26 6.7k
rn26 sn inn26 6.7k
cp26 inp26 0 40f
cn26 inn26 0 40f
xcmp26 inp26 inn26 strobe q26 vdd 0 gruvane_comparator
cq26 q26 0 10f
rp27 sp inp27 6.7k
rn27 sn inn27 6.7k
cp27 inp27 0 40f
cn27 inn27 0 40f
xcmp27 inp27 inn27 strobe q27 vdd 0 gruvane_comparator
cq27 q27 0 10f
rp28 sp inp28 6.7k
rn28 sn inn28 6.7k
cp28 inp28 0 40f
cn28 inn28 0 40f
xcmp28 inp28 inn28 strobe q28 vdd 0 gruvane_comparator
cq28 q28 0 10f
rp29 sp inp29 6.7k
rn29 sn inn29 6.7k
cp29 inp29 0 40f
cn29 inn29 0 40f
xcmp29 inp29 inn29 strobe q29 vdd 0 gruvane_comparator
cq29 q29 0 10f
rp30 sp inp30 6.7k
rn30 sn inn30 6.7k
cp30 inp30 0 40f
cn30 inn30 0 40f
xcmp30 inp30 inn30 strobe q30 vdd 0 gruvane_comparator
cq30 q30 0 10f
rp31 sp inp31 6.7k
rn31 sn inn31 6.7k
cp31 inp31 0 40f
cn31 inn31 0 40f
xcmp31 inp31 inn31 strobe q31 vdd 0 gruvane_comparator
cq31 q31 0 10f

.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0 v(q17)=0 v(q18)=0 v(q19)=0 v(q20)=0 v(q21)=0 v(q22)=0 v(q23)=0 v(q24)=0 v(q25)=0 v(q26)=0 v(q27)=0 v(q28)=0 v(q29)=0 v(q30)=0 v(q31)=0

.control
op
let vref_op = v(xbias.xcore.source)
set vref_op = "$&vref_op"

save v(xbias.xcore.source) v(vdd) v(clk) v(trk) v(eq) v(strobe) v(inp16) v(inn16) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
tran 20p 10.2n
let bias_start_error_pct = 100*abs(v(xbias.xcore.source)[0]/$vref_op - 1)
echo "bias_start_error_pct = $&bias_start_error_pct"
let half = v(vdd)[0]/2
let input = v(inp16) - v(inn16)
let latest = 0
let margin = 1
let errors = 0
let smallest = 1

* decisions after the clock edges at 2 and 6 ns, q high for inp above inn
foreach edge 1 2
  let t_clk = 4n*$edge - 2n
  let want = 2 - $edge
  meas tran t_strobe when v(strobe)=$&half rise=1 td=$&t_clk
  meas tran t_trk when v(trk)=$&half rise=1 td=$&t_clk
  meas tran t_eq when v(eq)=$&half rise=1 td=$&t_clk
  meas tran t_reset when v(strobe)=$&half fall=1 td=$&t_strobe
  let t_phase = t_trk
  if t_eq lt t_phase
    let t_phase = t_eq
  end
  if t_reset lt t_phase
    let t_phase = t_reset
  end
  meas tran v_in find input at=$&t_strobe
  if abs(v_in) lt smallest
    let smallest = abs(v_in)
  end
  let slowest = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    meas tran t_q when v(q$k)=$&half cross=1 td=$&t_strobe
    meas tran q_end find v(q$k) at=$&t_phase
    if (q_end gt half) ne want
      let errors = errors + 1
    end
    if t_q gt slowest
      let slowest = t_q
    end
  end
  if slowest - t_strobe gt latest
    let latest = slowest - t_strobe
  end
  if t_phase - slowest lt margin
    let margin = t_phase - slowest
  end
  let t_delay = t_strobe - t_clk
end

let decision_ns = latest*1e9
let strobe_delay_ns = t_delay*1e9
let decision_margin_ns = margin*1e9
let input_mv = smallest*1e3
echo "decision_ns = $&decision_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "decision_margin_ns = $&decision_margin_ns"
echo "decision_errors = $&errors"
echo "input_mv = $&input_mv"
.endc

.end
