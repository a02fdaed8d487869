#!/bin/sh
# Benchmark of the default characterisation sweep, for doc/benchmarks.md.
# Runs `tilesizer charac` on the default grid twice in one sitting, with all cores and
# with one, and prints the wall time of each, their ratio, the peak memory of the whole
# process tree (tilesizer and its ngspice runs, sampled every 0.1 s from /proc), the
# largest single process (from /usr/bin/time) and the size of the tables.
# Usage: sh bench/charac.sh    (after make build; writes build/bench/)
set -eu
TILESIZER=${TILESIZER:-target/release/tilesizer}
OUT=build/bench
JOBS=$(nproc)
[ -x "$TILESIZER" ] || { echo "bench: $TILESIZER is missing; run make build" >&2; exit 1; }
[ -x /usr/bin/time ] || { echo "bench: /usr/bin/time is missing" >&2; exit 1; }
mkdir -p "$OUT"

# Sum of the resident sets of a process and its children, in kB
tree_rss() {
    pids="$1 $(ps -o pid= --ppid "$1" 2>/dev/null || true)"
    ps -o rss= -p "$(echo $pids | tr ' ' ',')" 2>/dev/null | awk '{s += $1} END {print s + 0}'
}

one() {
    jobs=$1
    rm -rf "$OUT/lut.$jobs"
    start=$(date +%s.%N)
    /usr/bin/time -v -o "$OUT/time.$jobs" "$TILESIZER" charac --pdk ihp-sg13g2 \
        --dev sg13_hv_nmos,sg13_hv_pmos --jobs "$jobs" --out "$OUT/lut.$jobs" \
        >"$OUT/charac.$jobs.out" 2>&1 &
    pid=$!
    peak=0
    while kill -0 $pid 2>/dev/null; do
        # the child of time is tilesizer
        t=$(ps -o pid= --ppid $pid 2>/dev/null | head -n 1)
        if [ -n "$t" ]; then
            now=$(tree_rss $t)
            [ "$now" -gt "$peak" ] && peak=$now
        fi
        sleep 0.1
    done
    wait $pid || { echo "bench: charac --jobs $jobs failed, see $OUT/charac.$jobs.out" >&2; exit 1; }
    end=$(date +%s.%N)
    wall=$(echo "$end - $start" | bc)
    largest=$(awk -F': ' '/Maximum resident set size/ {print $2}' "$OUT/time.$jobs")
    user=$(awk -F': ' '/User time/ {print $2}' "$OUT/time.$jobs")
    size=$(du -sk "$OUT/lut.$jobs" | cut -f1)
    echo "jobs=$jobs wall_s=$wall user_s=$user tree_peak_kB=$peak largest_process_kB=$largest lut_kB=$size"
    last_wall=$wall
}

echo "bench: $(date -u +%Y-%m-%dT%H:%M:%SZ) on $(nproc) cores, $(uname -m)"
one "$JOBS"
wall_all=$last_wall
one 1
echo "ratio (1 job / $JOBS jobs) = $(echo "scale=2; $last_wall / $wall_all" | bc)"
