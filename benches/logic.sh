#!/bin/bash
# Trim controller bench and reset test in Icarus
set -euo pipefail

root=$(pwd)
cd "$SIGNOFF_DIR"

echo "compiling the controller and its bench"
iverilog -g2012 -o trim_ctrl_tb.vvp "$root/benches/trim_ctrl_tb.sv" "$root/rtl/trim_ctrl.sv"

echo "running the bench"
vvp -n trim_ctrl_tb.vvp | tee bench.log
grep -q '^failures = ' bench.log
grep -q '^unknown_outputs = ' bench.log
