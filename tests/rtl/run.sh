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
if [ -f "$build/gruvane_encoder_cosim.vvp" ] && ngspice -b tests/cases/cosim_smoke.sp > "$log" 2>&1; then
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
  echo "cosim smoke: no image from make or ngspice run failed, see $log"
  failed=$((failed + 1))
fi

# encoder replay of convert, on known words and on a word file one word short
log=$build/encoder_replay.log
words=$build/encoder_replay_words.txt
short=$build/encoder_replay_short.txt
cat > "$words" <<'EOF'
6
0 1111111111111111111111111111111
1 0000000000000000000000000000111
1 1111111111111111111111111111111
1 0000000000000000100000000001111
1 0000000000000000000000000000000
1 0000000000000000000000000000000
EOF
{ echo 7; tail -n +2 "$words"; } > "$short"
expected="00000 00000 00011 11111 00100 00000"
if [ -f "$build/encoder_replay.vvp" ] \
    && vvp -n "$build/encoder_replay.vvp" "+words=$words" > "$build/encoder_replay.out" 2> "$log"; then
  codes=$(tr '\n' ' ' < "$build/encoder_replay.out" | sed 's/ $//')
  if [ "$codes" = "$expected" ]; then
    passed=$((passed + 1))
    echo "encoder replay: 6 codes right"
  else
    failed=$((failed + 1))
    echo "encoder replay: codes $codes, expected $expected"
  fi
  if vvp -n "$build/encoder_replay.vvp" "+words=$short" >> "$log" 2>&1; then
    failed=$((failed + 1))
    echo "encoder replay: a short word file passed"
  else
    passed=$((passed + 1))
  fi
else
  echo "encoder replay: no image from make or run failed, see $log"
  failed=$((failed + 1))
fi

# logic bench: the encoder behind the real-number model, with its reset test
log=$build/logic_tb.log
if [ -f build/model/logic_tb.vvp ] && vvp -n build/model/logic_tb.vvp +params=tests/cases/model_nominal.params \
    +bubble_params=tests/cases/model_bubble.params > "$log" 2>&1; then
  grep -E '^FAIL' "$log" | head -20
  checks=$(sed -n 's/^checks = \([0-9]*\)$/\1/p' "$log")
  mismatches=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
  unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$log")
  if [ -n "$checks" ] && [ -n "$mismatches" ] && [ -n "$unknowns" ]; then
    if [ $((mismatches + unknowns)) -eq 0 ]; then
      passed=$((passed + checks))
    else
      failed=$((failed + mismatches + unknowns))
    fi
    echo "logic bench: $checks codes checked, $mismatches failures, $unknowns unknown output bits"
  else
    echo "logic bench: no result line in $log"
    failed=$((failed + 1))
  fi
else
  echo "logic bench: no image from make or run failed, see $log"
  failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
