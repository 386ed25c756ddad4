#!/usr/bin/env bash
# ============================================================================
# map_check.sh   mapping check on clean, foreign and garbled cases
# ============================================================================
set -uo pipefail
cd "$(dirname "$0")/../.."

cases=tests/cases/mapping
samples=samples/lib/tt_1v50_085C
source tests/unit/script_cases.sh
script=scripts/map-design

# expect pass|fail NAME MESSAGE ARGUMENTS...; a failure must print MESSAGE
expect() {
    local wanted=$1 name=$2 message=$3
    shift 3
    script_case "$name" "$wanted" "$message" "$script" --out "$scratch/$name" "$@"
}

# Libraries with a missing and a garbled file
mkdir -p "$scratch/garbled_lib" "$scratch/no_ebufn_lib"
cp "$samples"/*.lib "$scratch/garbled_lib/"
cp "$cases/garbled.lib" "$scratch/garbled_lib/sky130_fd_sc_hd__inv_2.lib"
cp "$samples"/*.lib "$scratch/no_ebufn_lib/"
rm "$scratch/no_ebufn_lib/sky130_fd_sc_hd__ebufn_2.lib"

# A copy of the flow with the planted three-state fault of tests/faults
mkdir -p "$scratch/planted"
cp -r scripts templates "$scratch/planted/"
patch -s -d "$scratch/planted" -p1 < tests/faults/map_uninverted_enable.patch || exit 1

check=(--top check_case --lib "$samples" --cells "$cases/sample_cells.txt")

# Cell check
expect pass clean           "holds only cells of"                       --check "$cases/clean_netlist.v"   "${check[@]}"
expect fail foreign_cell    "sky130_fd_sc_hd__clkinv_2' referenced"     --check "$cases/foreign_cell.v"    "${check[@]}"
expect fail foreign_module  "contains 2 modules instead of the asserted 1" --check "$cases/foreign_module.v" "${check[@]}"
expect fail generic_logic   "selection is not empty: check_case/t:\$*" --check "$cases/generic_logic.v"   "${check[@]}"
expect fail garbled_netlist "syntax error"                              --check "$cases/garbled_netlist.v" "${check[@]}"
expect fail missing_netlist "absent.v"                                  --check "$scratch/absent.v"        "${check[@]}"
expect fail missing_liberty "Liberty file not written: $scratch/no_ebufn_lib/sky130_fd_sc_hd__ebufn_2.lib" \
    --check "$cases/clean_netlist.v" --top check_case --lib "$scratch/no_ebufn_lib" --cells tests/cases/drivers.txt
expect fail garbled_liberty "Syntax error in liberty file" \
    --check "$cases/clean_netlist.v" --top check_case --lib "$scratch/garbled_lib" --cells "$cases/sample_cells.txt"

# Whole flow on the samples: map, check, prove, time
flow=(--design "$cases/combinational.v" --top mux_nand --cells "$cases/sample_cells.txt")
expect pass flow_samples         "SUCCESS"                              "${flow[@]}" --lib "$samples"
expect fail flow_garbled_liberty "ends inside a group, a string or a statement" "${flow[@]}" --lib "$scratch/garbled_lib"
expect fail flow_missing_liberty "Liberty file not written: $scratch/no_ebufn_lib/sky130_fd_sc_hd__ebufn_2.lib" \
    --design "$cases/bus_driver.v" --top bus_driver --lib "$scratch/no_ebufn_lib" --cells tests/cases/drivers.txt

# The three-state bus driver on all six samples, and with the planted enable
bus=(--design "$cases/bus_driver.v" --top bus_driver --lib "$samples" --cells tests/cases/drivers.txt)
expect pass flow_bus_driver      "sky130_fd_sc_hd__ebufn_2"             "${bus[@]}"
script=scripts/map-design
expect_with() {
    script=$1
    shift
    expect "$@"
    script=scripts/map-design
}
expect_with "$scratch/planted/scripts/map-design" fail flow_planted_enable "map_proof.tcl failed" "${bus[@]}"

cases_done map_check
