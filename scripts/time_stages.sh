#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

stages=(
    "track check|make tracks"
    "netlists|make netlists"
    "layouts and LEF|make layouts lef"
    "conformance test|make conformance"
    "tie check|make ties"
    "signoff extract|make extracted"
    "characterisation, Liberty and Verilog|make liberty verilog"
    "bench decks|make benches"
    "sizing engine|make sizes"
    "tour place and route|make tours"
    "tap distance of the tour|make taps"
    "picture of the tour|make pictures"
    "primitive sweep, covering array|make sweep"
    "signoff runs, central, models and primitives|make signoff"
    "central report|make report REPORT=build/reports/central.md"
    "device check of the sweep|make sweep-check"
    "unit tests|make unit"
)

declare -A seconds
for setting in two all; do
    if [ "$setting" = two ]; then
        run=(taskset -c 0,1)
        jobs=2
    else
        run=()
        jobs=$(nproc)
    fi
    rm -rf build
    total=0
    for entry in "${stages[@]}"; do
        name=${entry%%|*}
        command=${entry#*|}
        start=$(date +%s.%N)
        if ! "${run[@]}" $command -j"$jobs" > "build.time.$setting.log" 2>&1; then
            echo "time_stages: '$command' failed on $setting cores; see build.time.$setting.log" >&2
            exit 1
        fi
        elapsed=$(echo "$(date +%s.%N) - $start" | bc)
        seconds[$setting,$name]=$elapsed
        total=$(echo "$total + $elapsed" | bc)
    done
    seconds[$setting,total]=$total
    rm -f "build.time.$setting.log"
done

printf '| stage | 2 cores (s) | %s cores (s) |\n|---|---|---|\n' "$(nproc)"
for entry in "${stages[@]}"; do
    name=${entry%%|*}
    printf '| %s | %.1f | %.1f |\n' "$name" "${seconds[two,$name]}" "${seconds[all,$name]}"
done
printf '| total | %.1f | %.1f |\n' "${seconds[two,total]}" "${seconds[all,total]}"
