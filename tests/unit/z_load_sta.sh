#!/usr/bin/env bash
# ============================================================================
# z_load_sta.sh   z-load-sta on missing, garbled and sample Liberty
# ============================================================================
set -uo pipefail
cd "$(dirname "$0")/../.."
source tests/unit/script_cases.sh

check() {
    local name=$1 wanted=$2 text=$3
    shift 3
    script_case "$name" "$wanted" "$text" scripts/z-load-sta "$@"
}

check arguments fail "usage"                    tests/cases/zload/garbled.lib extra
check missing   fail "cannot read the Liberty file $scratch/none.lib" "$scratch/none.lib"
check garbled   fail "0.22x338 is not a float"  tests/cases/zload/garbled.lib

# Only the sample runs ngspice (about 20 s)
check sample    pass "C - C_Z against ngspice"  samples/lib/tt_1v50_085C/sky130_fd_sc_hd__ebufn_2.lib
for edge in rise fall; do
    grep -qE "^$edge +[0-9]+\.[0-9]+ +1[34]\.[0-9]+ +[0-9]+\.[0-9]+ +10\.850 " "$scratch/sample.out" \
        || { echo "WRONG  sample: no $edge row with C + C_Z and C as OpenSTA's loads"; failures=$((failures + 1)); }
done

cases_done z-load-sta
