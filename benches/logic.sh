#!/bin/bash
# Self-test sequencer testbench on the register model, in Icarus
set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work"

iverilog -g2012 -o "$work/tb_selftest_seq.vvp" \
    -P"tb_selftest_seq.PARAMS=\"$root/tests/cases/selftest/model_params.txt\"" \
    tests/rtl/tb_selftest_seq.sv rtl/selftest_seq.sv rtl/ctrl_phase.sv model/copy_register.sv

vvp -n "$work/tb_selftest_seq.vvp" | tee "$work/logic.log"

# The model stops without the figure when its parameter file is missing
grep -q '^failures = [0-9][0-9]*$' "$work/logic.log"
