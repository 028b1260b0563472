#!/usr/bin/env bash
# Writes rc_step.log, rc_step.txt and op_fallback.log, the generated inputs of the wrdata tests,
# by running ngspice on the two decks beside this script.
set -euo pipefail
cd "$(dirname "$0")"
ngspice -b rc_step.sp > rc_step.log 2>&1
ngspice -b op_fallback.sp > op_fallback.log 2>&1 || true
