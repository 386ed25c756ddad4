#!/usr/bin/env bash
# ============================================================================
# citation_check.sh   check-citations on the documents and bad copies
# ============================================================================
set -uo pipefail
build=${1:?usage: citation_check.sh BUILD_FOLDER UNIT_TESTS}
unit_tests=${2:?usage: citation_check.sh BUILD_FOLDER UNIT_TESTS}
cd "$(dirname "$0")/../.."
source tests/unit/script_cases.sh
script=scripts/check-citations
documents=(README.md doc/*.rst)

check() {
    local name=$1 wanted=$2 text=$3
    shift 3
    script_case "$name" "$wanted" "$text" "$script" "$build" "$unit_tests" "$@"
}

# The documents as committed
check documents pass "citations names a test" "${documents[@]}"

# bad_copy NAME FILE LINE TEXT; a copy of FILE with TEXT put in after LINE
bad_copy() {
    mkdir -p "$scratch/$1"
    sed "$3a\\
$4" "$2" > "$scratch/$1/$(basename "$2")"
}

# One bad citation in each form, in a copy of a document; the nearest real
# name of each is given beside it
review=doc/design_review.rst
row=$(grep -n '^     - ``ThreeStateWriter.IndexIsTheWholeNet``' $review | cut -d: -f1)
[ -n "$row" ] || { echo "WRONG  the W5 row of the design review is gone"; exit 1; }
bad_copy bad_case $review "$row" '       ``ThreeStateBench.DisableAgainstReleaseAndKeptEnabledFails``.'
check bad_case fail "$scratch/bad_case/design_review.rst:$((row + 1)): ThreeStateBench.DisableAgainstReleaseAndKeptEnabledFails is neither" \
    "$scratch/bad_case/design_review.rst"
bad_copy bad_suite $review "$row" '       ``DisableVerdicts.*``.'              # DisableVerdict.*
check bad_suite fail "DisableVerdicts.* is neither" "$scratch/bad_suite/design_review.rst"
bad_copy bad_prefix $review "$row" '       ``Extr*``.'                          # Ext*
check bad_prefix fail "Extr* is neither" "$scratch/bad_prefix/design_review.rst"
bad_copy bad_entry $review "$row" '       ``stage_sta_check``.'                # stage_sta
check bad_entry fail "stage_sta_check is neither" "$scratch/bad_entry/design_review.rst"
bad_copy bad_readme README.md '$' 'Covered by `MeasuredStop.EndsOnceSettled`.'
check bad_readme fail "MeasuredStop.EndsOnceSettled is neither" "$scratch/bad_readme/README.md" doc/method.rst

# A real name passes in every form, and snake_case outside a test cell is
# not taken for an entry
bad_copy good_forms $review "$row" '       ``map_check``, ``Ext*``, ``DisableVerdict.*``, ``Refine.LoadAxisAndCellCentres``.'
check good_forms pass "citations names a test" "$scratch/good_forms/design_review.rst"
bad_copy plain_word doc/method.rst '$' 'The bus command is a list of steps (``run_all_steps``).'
check plain_word pass "citations names a test" "$scratch/plain_word/method.rst"

# Missing and garbled inputs
check missing_document fail "cannot read $scratch/absent.rst" "$scratch/absent.rst"
printf 'No test is named here.\n' > "$scratch/uncited.rst"
check no_citation fail "no test is cited" "$scratch/uncited.rst"
script_case missing_build fail "holds no CTestTestfile.cmake" "$script" "$scratch/absent" "$unit_tests" "${documents[@]}"
script_case missing_unit_tests fail "is not an executable" "$script" "$build" "$scratch/absent" "${documents[@]}"
printf '#!/bin/sh\necho "Suite."\necho "  Case"\necho "garbled listing"\n' > "$scratch/garbled_tests"
printf '#!/bin/sh\nexit 0\n' > "$scratch/no_tests"
printf '#!/bin/sh\necho "unknown flag" >&2\nexit 1\n' > "$scratch/failing_tests"
chmod +x "$scratch/garbled_tests" "$scratch/no_tests" "$scratch/failing_tests"
script_case garbled_listing fail "unread line 3 of the gtest listing" "$script" "$build" "$scratch/garbled_tests" "${documents[@]}"
script_case no_cases fail "lists no gtest case" "$script" "$build" "$scratch/no_tests" "${documents[@]}"
script_case listing_fails fail "unknown flag" "$script" "$build" "$scratch/failing_tests" "${documents[@]}"
script_case arguments fail "usage" "$script" "$build"

cases_done citation_check
