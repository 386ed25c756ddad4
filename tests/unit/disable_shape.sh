#!/usr/bin/env bash
# ============================================================================
# disable_shape.sh   disable-shape on hand-worked, missing and garbled cases
# ============================================================================
set -uo pipefail
cd "$(dirname "$0")/../.."
cases=tests/cases/shape
source tests/unit/script_cases.sh

check() {
    local name=$1 wanted=$2 text=$3
    shift 3
    script_case "$name" "$wanted" "$text" scripts/disable-shape "$@"
}

# Worked by hand, from a report and from a Liberty file: cell_rise at 0.01 ns is 30..31 ps (spread 1) against
# 50..52 ps (spread 2), ratio 30 / 50 = 0.6; at 1.5 ns 60..65 against 80..90,
# ratio 0.75; cell_fall at 1.5 ns 40..41 against 50..50, ratio 0.8
check worked    pass "cell_rise      0.01     50.00..52.00      2.00     30.00..31.00      1.00     0.600" \
      $cases/shape_cell.report $cases/kit.lib shape_cell
check wrong_report fail "is not the report of" $cases/shape_cell.report $cases/kit.lib other_cell
check last_row  pass "cell_rise       1.5     80.00..90.00     10.00     60.00..65.00      5.00     0.750" \
      $cases/written.lib $cases/kit.lib shape_cell
check fall_row  pass "cell_fall       1.5     50.00..50.00      0.00     40.00..41.00      1.00     0.800" \
      $cases/written.lib $cases/kit.lib shape_cell
check missing   fail "cannot read"        $cases/none.lib $cases/kit.lib shape_cell
check garbled   fail "not a number"       $cases/garbled.lib $cases/kit.lib shape_cell
check no_cell   fail "has no cell"        $cases/written.lib $cases/kit.lib other_cell
check arguments fail "usage"              $cases/written.lib

cases_done disable-shape
