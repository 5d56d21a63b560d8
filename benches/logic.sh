#!/bin/bash
# Trim controller bench and reset test in Icarus
set -euo pipefail

root=$(pwd)
cd "$SIGNOFF_DIR"

echo "compiling the controller, the model and the bench"
iverilog -g2012 -o trim_ctrl_tb.vvp "$root/benches/trim_ctrl_tb.sv" "$root/rtl/trim_ctrl.sv" \
    "$root/model/bedside_balun_model.sv"

# One run a corner's model table; the first also runs the flip cases and the reset test
shopt -s nullglob
tables=("$root"/doc/records/parameters_*.txt)
if (( ${#tables[@]} == 0 )); then
    echo "no model tables in doc/records: run make records" >&2
    exit 1
fi

failures=0
unknown=0
cases=+cases
for table in "${tables[@]}"; do
    corner=$(basename "$table" .txt)
    corner=${corner#parameters_}
    echo "running the bench on the model at $corner"
    vvp -n trim_ctrl_tb.vvp "+parameters=$table" $cases > "bench_$corner.log"
    grep -v -e '^failures = ' -e '^unknown_outputs = ' "bench_$corner.log" || true
    count=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "bench_$corner.log")
    unknowns=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "bench_$corner.log")
    if [[ ! $count =~ ^[0-9]+$ || ! $unknowns =~ ^[0-9]+$ ]]; then
        echo "the bench at $corner printed no failure or unknown-output count" >&2
        exit 1
    fi
    failures=$((failures + count))
    unknown=$((unknown + unknowns))
    cases=
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
