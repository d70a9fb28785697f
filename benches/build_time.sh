#!/usr/bin/env bash
# Wall time and peak memory: hiltile build against Magic drawing one guarded nfet
set -euo pipefail

# binary and tools
hiltile=${1:-}
[ -n "$hiltile" ] || { echo "usage: benches/build_time.sh HILTILE" >&2; exit 1; }
[ -e "$hiltile" ] || { echo "no hiltile binary at $hiltile" >&2; exit 1; }
[ -f "$hiltile" ] && [ -x "$hiltile" ] || { echo "$hiltile is not an executable file" >&2; exit 1; }
hiltile=$(realpath "$hiltile")
[ -x /usr/bin/time ] || { echo "/usr/bin/time is missing; install GNU time" >&2; exit 1; }
command -v magic >/dev/null || { echo "magic is not on PATH" >&2; exit 1; }
rcfile="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc"
[ -f "$rcfile" ] || { echo "no Magic start-up file at $rcfile" >&2; exit 1; }

# fresh run folder
cd "$(dirname "$0")/.."
run="$PWD/build/bench"
rm -rf "$run"
mkdir -p "$run/magic"
runs=5

# run once under /usr/bin/time, leaving "seconds kilobytes" in NAME.time
timed() {
    local name=$1
    shift
    if ! /usr/bin/time -f '%e %M' -o "$run/$name.time" "$@" </dev/null >"$run/$name.log" 2>&1; then
        tail -n 20 "$run/$name.log" >&2
        echo "$name failed, see $run/$name.log" >&2
        exit 1
    fi
}

# hiltile build
build_hiltile() {
    local name=hiltile_$1
    rm -rf "$run/out"
    timed "$name" "$hiltile" build design/iamp --out "$run/out"
    [ -s "$run/out/gds/iamp.gds" ] || { echo "$name wrote no block GDS, see $run/$name.log" >&2; exit 1; }
}

# Magic one nfet
# An error inside a batch Magic script drops to the console and exits 0, hence the catch.
cat > "$run/magic/nfet.tcl" <<TCL
if {[catch {
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 2 l 1 nf 8 guard 1}]
    set parameters [sky130::sky130_fd_pr__nfet_01v8_check \$parameters]
    cellname create bench_nfet
    load bench_nfet
    sky130::sky130_fd_pr__nfet_01v8_draw \$parameters
    select top cell
    units microns
    puts "bench_bbox [box values]"
    gds write {$run/magic/nfet.gds}
} message]} {
    puts "bench_error \$message"
    exit 1
}
quit -noprompt
TCL

# Eight 1 um gates side by side and a 2 um finger bound the cell from below.
draw_magic() {
    local name=magic_$1
    rm -f "$run/magic/nfet.gds"
    timed "$name" magic -dnull -noconsole -rcfile "$rcfile" "$run/magic/nfet.tcl"
    [ -s "$run/magic/nfet.gds" ] || { echo "$name wrote no GDS, see $run/$name.log" >&2; exit 1; }
    local bbox
    bbox=$(awk '/^bench_bbox / {print $2, $3, $4, $5}' "$run/$name.log")
    [ -n "$bbox" ] || { echo "$name printed no bounding box, see $run/$name.log" >&2; exit 1; }
    echo "$bbox" | awk '{exit !($3 - $1 >= 8 && $4 - $2 >= 2)}' \
        || { echo "$name drew a cell of $bbox um, too small for 8 fingers of 2 by 1 um" >&2; exit 1; }
}

# warm-up and timed runs
build_hiltile warmup
for run_index in $(seq "$runs"); do build_hiltile "$run_index"; done
draw_magic warmup
for run_index in $(seq "$runs"); do draw_magic "$run_index"; done

# median seconds and peak megabytes
median() { cat "$run/$1"_[0-9]*.time | awk '{print $1}' | sort -n | sed -n "$(( (runs + 1) / 2 ))p"; }
peak() { cat "$run/$1"_[0-9]*.time | awk '$2 > peak {peak = $2} END {printf "%.1f", peak / 1024}'; }
hiltile_seconds=$(median hiltile)
hiltile_megabytes=$(peak hiltile)
magic_seconds=$(median magic)
magic_megabytes=$(peak magic)
awk -v seconds="$magic_seconds" 'BEGIN {exit !(seconds > 0)}' \
    || { echo "Magic median of $magic_seconds s is below the timer's resolution" >&2; exit 1; }
ratio=$(awk -v a="$hiltile_seconds" -v b="$magic_seconds" 'BEGIN {printf "%.2f", a / b}')
goal=$(awk -v r="$ratio" 'BEGIN {print (r < 1 ? "met" : "not met")}')

# table
printf '%-22s %9s %9s\n' case median_s peak_MB
printf '%-22s %9.2f %9s\n' "hiltile build" "$hiltile_seconds" "$hiltile_megabytes"
printf '%-22s %9.2f %9s\n' "Magic one nfet" "$magic_seconds" "$magic_megabytes"
printf '%-22s %9s\n' "ratio hiltile/Magic" "$ratio"
echo "goal ratio below 1: $goal (median of $runs runs after one warm-up)"
