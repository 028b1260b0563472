#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
build=build/rtl
mkdir -p "$build"
passed=0
failed=0

# encoder bench in icarus
log=$build/gruvane_encoder_tb.log
if iverilog -g2012 -Wall -o "$build/gruvane_encoder_tb.vvp" tests/rtl/gruvane_encoder_tb.sv rtl/gruvane_encoder.sv \
    > "$log" 2>&1 && vvp -n "$build/gruvane_encoder_tb.vvp" >> "$log" 2>&1; then
  grep -E '^(FAIL|UNKNOWN)' "$log" | head -20
  line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -1)
  unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$log")
  if [ -n "$line" ] && [ -n "$unknowns" ]; then
    read -r bench_passed _ bench_failed _ <<< "$line"
    passed=$((passed + bench_passed))
    failed=$((failed + bench_failed + unknowns))
    echo "encoder bench: $line, $unknowns unknown output bits in reset"
  else
    echo "encoder bench: no result line in $log"
    failed=$((failed + 1))
  fi
else
  echo "encoder bench: build or run failed, see $log"
  failed=$((failed + 1))
fi

# encoder under d_cosim in ngspice
log=$build/cosim_smoke.log
if iverilog -g2012 -s gruvane_encoder_cosim -o "$build/gruvane_encoder_cosim.vvp" \
    rtl/gruvane_encoder_cosim.sv rtl/gruvane_encoder.sv > "$log" 2>&1 \
    && ngspice -b tests/cases/cosim_smoke.sp >> "$log" 2>&1; then
  grep -E '^wrong code|^Error' "$log" | head -20
  checks=$(sed -n 's/^cosim_checks = \([0-9]*\)$/\1/p' "$log")
  errors=$(sed -n 's/^cosim_errors = \([0-9]*\)$/\1/p' "$log")
  if [ -n "$checks" ] && [ -n "$errors" ] && ! grep -q '^Error' "$log"; then
    passed=$((passed + checks - errors))
    failed=$((failed + errors))
    echo "cosim smoke: $((checks - errors)) of $checks codes right"
  else
    echo "cosim smoke: no complete result in $log"
    failed=$((failed + 1))
  fi
else
  echo "cosim smoke: build or ngspice run failed, see $log"
  failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
