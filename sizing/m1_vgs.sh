#!/usr/bin/env bash
# Vgs of the input follower M1 (nfet_01v8 400/0.5 as 4 fingers, body on source) at 80 uA
# and Vsg of I1 (pfet_01v8 60/1) at 120 uA, for each process at -40, 27 and 85 C.
# Usage: sizing/m1_vgs.sh [run folder]
set -euo pipefail
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "no model library at $lib" >&2; exit 1; }
work=${1:-build/m1_vgs}
mkdir -p "$work"
# the kit's start-up file, as signoff runs ngspice with it
cp "$(dirname "$lib")/spinit" "$work/.spiceinit"
printf '%-8s %6s %10s %10s\n' process temp m1_vgs_v i1_vsg_v
for process in tt ss ff sf fs; do
    for temp in -40 27 85; do
        deck="$work/${process}_${temp}.sp"
        cat > "$deck" <<DECK
* M1 and I1 bias points, $process at $temp C
.lib "$lib" $process
.option temp=$temp

* M1: gate at 1.25 V, 80 uA pulled from its source, body on source
vd d 0 0.9
vg g 0 1.25
ib s 0 80u
xm1 d g s s sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=4

* I1: source at 1.62 V, drain held at 0.6 V, gate swept
vdd vdd 0 1.62
vdp dp 0 0.6
vgp gp 0 0.5
xi1 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=2

.control
set num_threads=1
op
let vgs = v(g) - v(s)
print vgs
dc vgp 0 1.2 0.001
meas dc vgp_at find v(gp) when i(vdp)=120u
let vsg = 1.62 - vgp_at
print vsg
.endc
.end
DECK
        out=$(cd "$work" && ngspice -b "$(basename "$deck")" 2>&1)
        vgs=$(echo "$out" | awk '/^vgs *=/ {print $3}')
        vsg=$(echo "$out" | awk '/^vsg *=/ {print $3}')
        [ -n "$vgs" ] && [ -n "$vsg" ] || { echo "$out" | tail -20 >&2; echo "no result for $process $temp" >&2; exit 1; }
        printf '%-8s %6s %10.3f %10.3f\n' "$process" "$temp" "$vgs" "$vsg"
    done
done
