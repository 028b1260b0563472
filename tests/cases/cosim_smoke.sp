gruvane encoder under d_cosim in icarus

* build/rtl/gruvane_encoder_cosim.vvp is made by make from the project root,
* and ngspice runs from there
.model encoder d_cosim simulation="ivlng" sim_args=["build/rtl/gruvane_encoder_cosim.vvp"] delay=10p
.model tobits adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model toanalog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

* clock and reset
vclk clk 0 pulse(0 1.2 4n 20p 20p 1.98n 4n)
vrst rst_n 0 pwl(0 0 1n 0 1.02n 1.2)

* thermometer words, changed at the falling edge: codes 0, 31, 1, 30, 16, 15,
* a bubble under one 19 (code 18), a stray one 25 over code 9, then 31 and 0
vt0 therm0 0 pwl(0 0 6n 0 6.02n 1.2 38n 1.2 38.02n 0)
vt1 therm1 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 38n 1.2 38.02n 0)
vt2 therm2 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 38n 1.2 38.02n 0)
vt3 therm3 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 38n 1.2 38.02n 0)
vt4 therm4 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 38n 1.2 38.02n 0)
vt5 therm5 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 38n 1.2 38.02n 0)
vt6 therm6 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 38n 1.2 38.02n 0)
vt7 therm7 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 38n 1.2 38.02n 0)
vt8 therm8 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 38n 1.2 38.02n 0)
vt9 therm9 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 30n 1.2 30.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt10 therm10 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 30n 1.2 30.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt11 therm11 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 30n 1.2 30.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt12 therm12 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 30n 1.2 30.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt13 therm13 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 30n 1.2 30.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt14 therm14 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 30n 1.2 30.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt15 therm15 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 22n 1.2 22.02n 0 26n 0 26.02n 1.2 30n 1.2 30.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt16 therm16 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 26n 0 26.02n 1.2 30n 1.2 30.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt17 therm17 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 26n 0 26.02n 1.2 30n 1.2 30.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt18 therm18 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt19 therm19 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 26n 0 26.02n 1.2 30n 1.2 30.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt20 therm20 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt21 therm21 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt22 therm22 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt23 therm23 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt24 therm24 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt25 therm25 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 30n 0 30.02n 1.2 38n 1.2 38.02n 0)
vt26 therm26 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt27 therm27 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt28 therm28 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt29 therm29 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 14n 0 14.02n 1.2 18n 1.2 18.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)
vt30 therm30 0 pwl(0 0 6n 0 6.02n 1.2 10n 1.2 10.02n 0 34n 0 34.02n 1.2 38n 1.2 38.02n 0)

abits [clk rst_n therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+ [d_clk d_rst_n d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23 d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] tobits
aencoder [d_clk d_rst_n d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23 d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0] encoder
acode [d_code4 d_code3 d_code2 d_code1 d_code0] [code4 code3 code2 code1 code0] toanalog
rcode0 code0 0 1meg
rcode1 code1 0 1meg
rcode2 code2 0 1meg
rcode3 code3 0 1meg
rcode4 code4 0 1meg

.control
set num_threads=1
tran 10p 48n
let code = v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4)
let errors = 0
meas tran code_0 find code at=0.5n
if abs(code_0 - 0) > 0.01
  echo "wrong code $&code_0 at 0.5n, expected 0"
  let errors = errors + 1
end
meas tran code_1 find code at=2n
if abs(code_1 - 0) > 0.01
  echo "wrong code $&code_1 at 2n, expected 0"
  let errors = errors + 1
end
meas tran code_2 find code at=6n
if abs(code_2 - 0) > 0.01
  echo "wrong code $&code_2 at 6n, expected 0"
  let errors = errors + 1
end
meas tran code_3 find code at=10n
if abs(code_3 - 0) > 0.01
  echo "wrong code $&code_3 at 10n, expected 0"
  let errors = errors + 1
end
meas tran code_4 find code at=14n
if abs(code_4 - 31) > 0.01
  echo "wrong code $&code_4 at 14n, expected 31"
  let errors = errors + 1
end
meas tran code_5 find code at=18n
if abs(code_5 - 1) > 0.01
  echo "wrong code $&code_5 at 18n, expected 1"
  let errors = errors + 1
end
meas tran code_6 find code at=22n
if abs(code_6 - 30) > 0.01
  echo "wrong code $&code_6 at 22n, expected 30"
  let errors = errors + 1
end
meas tran code_7 find code at=26n
if abs(code_7 - 16) > 0.01
  echo "wrong code $&code_7 at 26n, expected 16"
  let errors = errors + 1
end
meas tran code_8 find code at=30n
if abs(code_8 - 15) > 0.01
  echo "wrong code $&code_8 at 30n, expected 15"
  let errors = errors + 1
end
meas tran code_9 find code at=34n
if abs(code_9 - 18) > 0.01
  echo "wrong code $&code_9 at 34n, expected 18"
  let errors = errors + 1
end
meas tran code_10 find code at=38n
if abs(code_10 - 9) > 0.01
  echo "wrong code $&code_10 at 38n, expected 9"
  let errors = errors + 1
end
meas tran code_11 find code at=42n
if abs(code_11 - 31) > 0.01
  echo "wrong code $&code_11 at 42n, expected 31"
  let errors = errors + 1
end
meas tran code_12 find code at=46n
if abs(code_12 - 0) > 0.01
  echo "wrong code $&code_12 at 46n, expected 0"
  let errors = errors + 1
end
meas tran code_delay trig v(clk) val=0.6 rise=3 targ v(code4) val=0.5 rise=1
echo "cosim_checks = 13"
echo "cosim_errors = $&errors"
echo "code_delay = $&code_delay"
.endc

.end
