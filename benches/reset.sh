#!/bin/bash
# Reset test of the self-test sequencer, in Icarus
set -euo pipefail

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work"

iverilog -g2012 -o "$work/tb_selftest_reset.vvp" \
    tests/rtl/tb_selftest_reset.sv rtl/selftest_seq.sv rtl/ctrl_phase.sv

vvp -n "$work/tb_selftest_reset.vvp" | tee "$work/reset.log"

grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/reset.log"
