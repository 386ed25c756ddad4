#!/usr/bin/env bash
# ============================================================================
# stage_sta.sh   stage-sta on bad inputs and the sample Liberty
# ============================================================================
set -uo pipefail
cd "$(dirname "$0")/../.."
source tests/unit/script_cases.sh

sample=samples/lib/tt_1v50_085C/sky130_fd_sc_hd__ebufn_2.lib
inverter=samples/lib/tt_1v50_085C/sky130_fd_sc_hd__inv_2.lib

# What signoff gives a command bench. The kit's tt section is spelt out as
# its own include lines, because a .lib line costs ngspice about 7 s a deck
# here against 0.3 s for the same files included directly.
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
{
    awk '$0 == ".endl tt" { inside = 0 } inside { print } $0 == ".lib tt" { inside = 1 }' "$models/sky130.lib.spice" \
        | sed "s|^\\.include |.include $models/|"
    echo ".temp 85"
    echo ".param vdd=1.5"
} > "$scratch/header.spice"
grep -q "^\\.include $models/continuous/models_fet.spice" "$scratch/header.spice" \
    || { echo "WRONG  no tt section in $models/sky130.lib.spice"; exit 1; }
echo "* no cells" > "$scratch/empty.spice"
printf '.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z\nrdead Z VGND 1k\n.ends\n' > "$scratch/dead.spice"
mkdir -p "$scratch/run"
export SIGNOFF_HEADER=$scratch/header.spice
export SIGNOFF_NETLIST=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
export SIGNOFF_DIR=$scratch/run
export SIGNOFF_CORNER=tt_1v50_085C
export SIGNOFF_VDD=1.5
export SIGNOFF_TEMP=85

# Broken copies of the samples
sed '/^        pin ("Z") {$/,/^        }$/{/^            \(rise_\|fall_\)\?capacitance : /d}' "$sample" > "$scratch/no_z_cap.lib"
sed 's/cell ("sky130_fd_sc_hd__ebufn_2")/cell ("sky130_fd_sc_hd__ebufn_1")/' "$sample" > "$scratch/no_cell.lib"
sed 's/input_threshold_pct_rise : 50;/input_threshold_pct_rise : 40;/' "$inverter" > "$scratch/threshold.lib"
sed 's/^library ("sky130_fd_sc_hd__inv_2/library ("sky130_fd_sc_hd__ebufn_2/' "$inverter" > "$scratch/same_name.lib"
sed 's/slew_derate_from_library : 1;/slew_derate_from_library : 0.5;/' "$sample" > "$scratch/derate.lib"
for copy in threshold same_name; do
    cmp -s "$inverter" "$scratch/$copy.lib" && { echo "WRONG  $copy.lib is the inverter sample unchanged"; exit 1; }
done

# Netlists for the chain, one without inv_2 and one whose inv_2 never moves
sed -n '/^\.subckt sky130_fd_sc_hd__ebufn_2 /,/^\.ends/p' "$SIGNOFF_NETLIST" > "$scratch/ebufn_only.spice"
grep -q '^\.subckt sky130_fd_sc_hd__ebufn_2 ' "$scratch/ebufn_only.spice" \
    || { echo "WRONG  no ebufn_2 in $SIGNOFF_NETLIST"; exit 1; }
{
    cat "$scratch/ebufn_only.spice"
    printf '.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\nrdead Y VGND 1k\n.ends\n'
} > "$scratch/dead_inverter.spice"

# A PATH that holds python3 alone
mkdir -p "$scratch/bin"
ln -s "$(python3 -c 'import sys; print(sys.executable)')" "$scratch/bin/python3"

check() {
    local name=$1 wanted=$2 text=$3
    shift 3
    script_case "$name" "$wanted" "$text" scripts/stage-sta "$@"
}

# Arguments and environment
usage="usage: stage-sta path|table|chain"
check no_mode        fail "$usage"
check unknown_mode   fail "$usage" both --liberty "$sample"
check extra          fail "$usage" path --liberty "$sample" extra
check twice          fail "$usage" chain --liberty "$sample" --liberty "$sample"
check path_inverter  fail "$usage" path --liberty "$sample" --inverter-liberty "$inverter"
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP; do
    script_case "unset_$name" fail "stage-sta: FAIL: $name is not set" \
        env -u "$name" scripts/stage-sta path --liberty "$sample"
done
script_case no_sta fail "stage-sta: FAIL: sta is not on PATH" \
    env PATH="$scratch/bin" scripts/stage-sta path --liberty "$sample"

# Liberty files
check missing     fail "cannot read the Liberty file $scratch/none.lib" path --liberty "$scratch/none.lib"
check garbled     fail "values of cell_rise of A to Z is not a number: 0.22x338" \
    path --liberty tests/cases/stage/garbled.lib
check temperature fail "is at 1.5 V and 25 C, the run at 1.5 V and 85 C" \
    path --liberty tests/cases/stage/wrong_temperature.lib
check no_cell     fail "has no cell sky130_fd_sc_hd__ebufn_2" path --liberty "$scratch/no_cell.lib"
check no_z_cap    fail "pin Z of sky130_fd_sc_hd__ebufn_2 has no capacitance" path --liberty "$scratch/no_z_cap.lib"
check derate      fail "slew_derate_from_library is 0.5" path --liberty "$scratch/derate.lib"

# A netlist without the cell, or with a cell whose Z never moves, stops at
# the first deck
SIGNOFF_NETLIST=$scratch/empty.spice check no_subckt fail "stage-sta: FAIL: ngspice failed on" \
    path --liberty "$sample"
SIGNOFF_NETLIST=$scratch/dead.spice check no_edge fail "stage-sta: FAIL: ngspice failed on" \
    path --liberty "$sample"

# Chain inputs. Each stops before or at the first simulation.
check chain_missing   fail "cannot read the Liberty file $scratch/none.lib" \
    chain --liberty "$sample" --inverter-liberty "$scratch/none.lib"
SIGNOFF_CORNER=no_corner check chain_default fail \
    "cannot read the Liberty file build/lib/no_corner/sky130_fd_sc_hd__inv_2.lib" chain --liberty "$sample"
check chain_no_cell   fail "has no cell sky130_fd_sc_hd__inv_2" \
    chain --liberty "$sample" --inverter-liberty "$sample"
check chain_threshold fail "thresholds differ from those of $sample" \
    chain --liberty "$sample" --inverter-liberty "$scratch/threshold.lib"
check chain_warning   fail "stage-sta: FAIL: OpenSTA reported a warning or error" \
    chain --liberty "$sample" --inverter-liberty "$scratch/same_name.lib"
SIGNOFF_NETLIST=$scratch/ebufn_only.spice check chain_no_subckt fail "stage-sta: FAIL: ngspice failed on" \
    chain --liberty "$sample" --inverter-liberty "$inverter"
SIGNOFF_NETLIST=$scratch/dead_inverter.spice check chain_no_edge fail "stage-sta: FAIL: ngspice failed on" \
    chain --liberty "$sample" --inverter-liberty "$inverter"

# The sample runs 12 decks (about 20 s)
check sample pass "stage_delay_error_pct = " path --liberty "$sample"
count=$(grep -cE '^stage_delay_error_pct = [0-9]+\.[0-9]+$' "$scratch/sample.out")
[ "$count" -eq 12 ] \
    || { echo "WRONG  sample: $count stage_delay_error_pct lines, expected 12"; failures=$((failures + 1)); }

# The chain on the samples runs 4 decks (about 8 s)
check chain pass "path_delay_error_pct = " chain --liberty "$sample" --inverter-liberty "$inverter"
count=$(grep -cE '^path_delay_error_pct = [0-9]+\.[0-9]+$' "$scratch/chain.out")
[ "$count" -eq 4 ] \
    || { echo "WRONG  chain: $count path_delay_error_pct lines, expected 4"; failures=$((failures + 1)); }

# Second simulation: the hand-built deck tests/cases/spice/ebufn_2_a_to_z.sp
# on the same header, A at 50% at 64.2774 ps and 3.0642774 ns
mkdir -p "$scratch/hand"
sed -e "s|^@MODEL_LINES@\$|.include \"$SIGNOFF_HEADER\"|" -e "s|@CELLS@|$SIGNOFF_NETLIST|" \
    tests/cases/spice/ebufn_2_a_to_z.sp > "$scratch/hand/deck.sp"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$scratch/hand/.spiceinit"
(cd "$scratch/hand" && ngspice -b deck.sp > deck.log 2>&1)
for edge in rise:64.2774e-12 fall:3.0642774e-9; do
    name=${edge%%:*}
    start=${edge#*:}
    hand=$(awk -v name="t_$name" -v start="$start" '$1 == name && $2 == "=" { printf "%.3f", ($3 - start) / 1e-12 }' \
        "$scratch/hand/deck.log")
    delay=$(awk -v edge="$name" '$1 == "A->Z" && $2 == edge && $6 == "0.0108496" { print $9 }' "$scratch/sample.out")
    if [ -n "$hand" ] && [ -n "$delay" ] \
        && awk -v a="$delay" -v b="$hand" 'BEGIN { d = a - b; exit !(d < 0.5 && d > -0.5) }'; then
        echo "ok     hand deck $name: $delay ps against $hand ps"
    else
        echo "WRONG  hand deck $name: the bench gave \"$delay\" ps, the hand-built deck \"$hand\" ps"
        head -c 2000 "$scratch/hand/deck.log"
        failures=$((failures + 1))
    fi
done

cases_done stage-sta
