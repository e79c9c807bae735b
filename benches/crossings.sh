#!/usr/bin/env bash
# KRIQ crossings of the ranges and the trimmed-code extremes
set -u
cd "$(dirname "$0")/.."
out=build/crossings
jobs=${JOBS:-6}
mkdir -p "$out"

# bench, corner, and an optional trim code
runs=()
for corner in ss_cold ff_hot_low ss_cold_bcs ff_hot_wcs; do
    for bench in acq cmfb hd3 loop trim system; do
        runs+=("$bench $corner -")
    done
done
for corner in ss_cold ff_hot; do
    for code in 0 15; do
        for bench in acq hd3 system; do
            runs+=("$bench $corner $code")
        done
    done
done

# run each once, six at a time
run_one() {
    local bench=$1 corner=$2 code=$3 name log
    name="$bench.$corner"
    extra=()
    if [ "$code" != "-" ]; then
        name="$name.code$code"
        extra=(--at "code=$code")
    fi
    log="build/crossings/$name.log"
    echo "crossings: start $name"
    if signoff sim benches/crossings.toml "$bench" --corner "$corner" "${extra[@]}" \
            --out "build/crossings/runs/$name" > "$log" 2>&1; then
        echo "crossings: done $name"
    else
        echo "crossings: FAILED $name (see $log)"
    fi
}
export -f run_one
printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' _

# collect the row lines and figures
summary="$out/summary.txt"
: > "$summary"
for log in "$out"/*.log; do
    echo "== $(basename "$log" .log)" >> "$summary"
    grep -E "^(row |[a-z0-9_]+ [a-z_]+( code=[0-9.]+)?: )" "$log" >> "$summary" || echo "no figures" >> "$summary"
done
echo "crossings: summary in $summary"
