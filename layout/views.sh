#!/usr/bin/env bash
# Gather the macro's views
set -euo pipefail

out=${1:-build/views}
corners="tt ss_1p08V_m20C ss_1p08V_85C ff_1p32V_m20C ff_wcs_1p08V_85C"
missing=0

# Find one Touchstone file, or say which run writes it
touchstone() {
    local corner=$1 mode=$2 path
    case "$mode/$corner" in
        full/*) path=build/signoff/bedside_balun/spec/rf/$corner ;;
        low_power/ff_*) path=build/records/rf_lp_$corner/spec/rf_lp/$corner ;;
        low_power/*) path=build/signoff/bedside_balun/spec/rf_lp/$corner ;;
    esac
    path=$path/bedside_balun_${corner}_$mode.s3p
    if [[ -s $path ]]; then
        echo "$path"
    else
        echo "views: no $path; $([[ $path == build/records/* ]] && echo "make records" || echo "make signoff") writes it" >&2
        return 1
    fi
}

rm -rf "$out"
mkdir -p "$out"

# Copy the abstract and the layout
for file in build/macro/bedside_balun.gds build/macro/bedside_balun.lef; do
    if [[ ! -s $file ]]; then
        echo "views: no $file; make macro writes it" >&2
        missing=1
        continue
    fi
    cp "$file" "$out/"
    echo "views: $file"
done

# Copy the Touchstone views of both modes at every corner
for mode in full low_power; do
    for corner in $corners; do
        if path=$(touchstone "$corner" "$mode"); then
            cp "$path" "$out/"
            echo "views: $path"
        else
            missing=1
        fi
    done
done

if (( missing )); then
    echo "views: incomplete, see above" >&2
    exit 1
fi
echo "views: $(ls "$out" | wc -l) files in $out"
