#!/bin/bash
# Replica's current density against M1's on the stage's resistance extraction
set -uo pipefail

corners="tt ss_1p08V_m20C ss_1p08V_85C ff_1p32V_m20C ff_wcs_1p08V_85C"
out=build/density
record=benches/density/results.txt
mkdir -p "$out"

# --collect only gathers the results of an earlier run
if [ "${1:-}" != "--collect" ]; then

# Run the rf bench at every corner, four at a time, each in its own folder
for corner in $corners; do
    echo "$corner"
done | xargs -P 4 -n 1 sh -c '
    echo "running rf at $0"
    /usr/bin/time -f "cpu %U s" signoff sim benches/density/density.toml rf --corner "$0" --samples 0 \
        --out "'"$out"'/$0" > "'"$out"'/$0.txt" 2>&1
    echo "exit $?" >> "'"$out"'/$0.txt"'

# Rrep's heads as extracted and at the kit's value, a few seconds a corner
signoff sim benches/density/density.toml heads --corner "$(echo $corners | tr ' ' ,)" --samples 0 \
    --out "$out/heads" > "$out/heads.txt" 2>&1
echo "exit $?" >> "$out/heads.txt"
fi

# Collect in a fixed order; a run that printed no density is kept as it failed
{
    echo "Replica's current density over M1's at the trim point, every cell extracted, lna_stage with resistance, from make density"
    echo "signoff sim exits 1 when a row that the bench prints is missed, as replica_density is on this extraction"
    for corner in $corners; do
        echo
        echo "== rf at $corner"
        grep -E "^rf $corner: " "$out/$corner.txt" | sed 's/^rf [^:]*: //' | tr ',' '\n' \
            | grep -E "(trim_code|trim_stage_ma|replica_trim_ma|replica_density_ratio)=" | tr -d ' ' \
            || echo "no result: see $out/$corner.txt"
        grep -E "^(cpu |exit )" "$out/$corner.txt"
        grep -E "^heads $corner" "$out/heads.txt" || echo "no heads result: see $out/heads.txt"
    done
    echo
    grep -h "ohm as extracted" "$out"/heads/spec/heads/*/command.log | sort -u
    grep -E "^exit " "$out/heads.txt"
} > "$record"
echo "recorded in $record"
