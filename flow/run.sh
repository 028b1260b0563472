#!/bin/bash
# usage: flow/run.sh OUTDIR
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

export ENCODER_RESULTS="$out/results/ihp-sg13g2/gruvane_encoder/base"
export ENCODER_REPORTS="$out/encoder"
export ENCODER_SDC="$here/gruvane_encoder.sdc"

fail() {
  tail -n 20 "$1" >&2
  echo "run.sh: $2, see $1" >&2
  exit 1
}

# stock flow, from a clean start because make doesn't see a changed setting
cd "$out"
rm -rf logs objects reports results encoder
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" finish \
  > "$out/flow.log" 2>&1 || fail "$out/flow.log" "the stock flow failed"

# routed layout, then each corner alone
mkdir -p "$ENCODER_REPORTS"
openroad -no_init -no_splash -exit "$here/checks.tcl" > "$ENCODER_REPORTS/checks.log" 2>&1 ||
  fail "$ENCODER_REPORTS/checks.log" "the layout checks failed"
for corner in slow fast; do
  ENCODER_CORNER=$corner openroad -no_init -no_splash -exit "$here/timing.tcl" \
    > "$ENCODER_REPORTS/$corner.log" 2>&1 || fail "$ENCODER_REPORTS/$corner.log" "timing at the $corner corner failed"
done
