#!/usr/bin/env bash
# Cancellation at the band's edges
set -u
cd "$(dirname "$0")/.."
corners=${CORNERS:-"tt ss_cold ss_hot ff_cold ff_hot"}
edges=${EDGES:-"1p5:1.5e9 1p7:1.7e9"}
jobs=${JOBS:-2}
folder=build/band_edges
mkdir -p "$folder"

# Run the cancel bench at every corner and edge, two at a time unless JOBS says otherwise
running=0
for corner in $corners; do
    for edge in $edges; do
        name=${corner}_${edge%%:*}
        echo "running cancel at $corner with the interferer at ${edge#*:} Hz"
        KAPLOCK_INTERFERER_HZ=${edge#*:} signoff sim signoff/kaplock.toml cancel --corner "$corner" --samples 0 \
            --out "$folder/$name" > "$folder/$name.log" 2>&1 &
        running=$((running + 1))
        if [ "$running" -ge "$jobs" ]; then
            wait -n
            running=$((running - 1))
        fi
    done
done
wait

# Read one figure from a run's line of figures
figure() {
    echo "$2" | grep -o "$1=[^,]*" | cut -d= -f2
}

# Summarise every run: figures, failed rows and the CPU time of its ngspice runs
printf "%-12s %10s %10s %9s %6s %6s %9s %9s  %s\n" run suppression copy_deg vtune_v code reruns cpu_min failures reason
for corner in $corners; do
    for edge in $edges; do
        name=${corner}_${edge%%:*}
        log=$folder/$name.log
        line=$(grep -m 1 "^cancel $corner: " "$log" 2>/dev/null)
        failures=$(grep "^row " "$log" 2>/dev/null | grep -vc ", met ")
        seconds=$(grep -h " took " "$folder/$name"/spec/cancel/*/command.log 2>/dev/null | awk '{sum += $3} END {printf "%.1f", sum / 60}')
        if [[ $line == *suppression_db=* ]]; then
            printf "%-12s %10s %10s %9s %6s %6s %9s %9s\n" "$name" "$(figure suppression_db "$line")" "$(figure copy_phase_deg "$line")" \
                "$(figure vtune_v "$line")" "$(figure trim_code "$line")" "$(figure reruns "$line")" "$seconds" "$failures"
        else
            # The bench's own message stands above the Tcl trace in its log
            reason=$(grep -h -B 1 -m 1 "^    while executing" "$folder/$name"/spec/cancel/*/command.log 2>/dev/null | head -n 1)
            reason=${reason:-${line#cancel $corner: }}
            printf "%-12s %10s %10s %9s %6s %6s %9s %9s  %s\n" "$name" none none none none none "$seconds" "$failures" \
                "${reason:-no figures: see $log}"
        fi
    done
done
