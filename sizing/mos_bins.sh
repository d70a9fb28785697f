#!/usr/bin/env bash
# The width and length bounds of tech.rs against the nfet_01v8 and pfet_01v8 model bins, probed with ngspice.
# Usage: sizing/mos_bins.sh [run folder]
set -euo pipefail
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || { echo "no model library at $lib" >&2; exit 1; }
work=${1:-build/mos_bins}
mkdir -p "$work"
# the kit's start-up file, as signoff runs ngspice with it
cp "$(dirname "$lib")/spinit" "$work/.spiceinit"

# bounds in nm as the library draws to them
tech=${TECH_RS:-crates/hiltile/src/tech.rs}
bound() {
    local value
    value=$(awk -v name="$1:" '$1 == "pub" && $2 == "const" && $3 == name { gsub(/[_;]/, "", $6); print $6 }' "$tech" 2>/dev/null)
    [[ $value =~ ^[0-9]+$ ]] || { echo "no $1 in $tech" >&2; exit 1; }
    echo "$value"
}
min_w=$(bound MOS_MIN_W)
max_w=$(bound MOS_MAX_W)
min_l=$(bound MOS_MIN_L)
max_l=$(bound MOS_MAX_L)
um() {
    awk -v nm="$1" 'BEGIN { text = sprintf("%.3f", nm / 1000); sub(/0+$/, "", text); sub(/\.$/, "", text); print text }'
}

# each bound and one 5 nm step past it, under the kit's start-up file, where a bin's upper
# edge is exclusive; nf = 2 shows that the bin follows the finger width, so hiltile's bound on
# a device's total width is its own and stricter than the kit's
# w l nf expected
points=(
    "1 $(um "$min_l") 1 model"
    "1 $(um "$max_l") 1 model"
    "1 $(um $((min_l - 5))) 1 none"
    "1 $(um $((max_l + 5))) 1 none"
    "$(um "$min_w") 1 1 model"
    "$(um "$max_w") 1 1 model"
    "$(um $((min_w - 5))) 1 1 none"
    "$(um $((max_w + 5))) 1 1 none"
    "$(um "$max_w") 1 2 model"
    "$(um $((2 * min_w))) 1 2 model"
    "$(um $((2 * min_w - 10))) 1 2 none"
)

write_deck() {
    local device=$1 w=$2 l=$3 nf=$4 deck=$5 sign=
    [ "$device" = pfet ] && sign=-
    cat > "$deck" <<DECK
* $device bin probe at w=$w l=$l nf=$nf
.lib "$lib" tt
x1 d g 0 0 sky130_fd_pr__${device}_01v8 w=$w l=$l nf=$nf
vd d 0 ${sign}0.1
vg g 0 ${sign}0.9

.control
set num_threads=1
op
print @m.x1.msky130_fd_pr__${device}_01v8[id]
.endc
.end
DECK
}

# Prints model, none or error. Both a figure and the message in one log is an error.
classify() {
    local log=$1 figure=no message=no
    awk '/^@m\.x1\..*\[id\] *= / {print $3}' "$log" \
        | grep -Eq '^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$' && figure=yes
    grep -iq 'could not find a valid modelname' "$log" && message=yes
    case $figure$message in
        yesno) echo model ;;
        noyes) echo none ;;
        *) echo error ;;
    esac
}

mismatches=()
printf '%-6s %10s %8s %3s %9s %6s\n' device w_um l_um nf expected found
for point in "${points[@]}"; do
    read -r w l nf expected <<<"$point"

    # nfet and pfet of one point run side by side
    for device in nfet pfet; do
        name="${device}_w${w}_l${l}_nf${nf}"
        write_deck "$device" "$w" "$l" "$nf" "$work/$name.sp"
        (cd "$work" && ngspice -b "$name.sp" >"$name.log" 2>&1) &
    done
    wait

    for device in nfet pfet; do
        name="${device}_w${w}_l${l}_nf${nf}"
        found=$(classify "$work/$name.log")
        if [ "$found" = error ]; then
            tail -n 20 "$work/$name.log" >&2
            echo "no result for $device w=$w l=$l nf=$nf, see $work/$name.log" >&2
            exit 1
        fi
        printf '%-6s %10s %8s %3s %9s %6s\n' "$device" "$w" "$l" "$nf" "$expected" "$found"
        [ "$found" = "$expected" ] || mismatches+=("$device w=$w l=$l nf=$nf: expected $expected, found $found")
    done
done

if [ ${#mismatches[@]} -gt 0 ]; then
    printf 'mismatch %s\n' "${mismatches[@]}" >&2
    exit 1
fi
