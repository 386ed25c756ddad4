#!/usr/bin/env bash
# ============================================================================
# listed_miss_reason.sh   listed misses pass ctest for their reason only
# ============================================================================
set -uo pipefail
build=${1:?usage: listed_miss_reason.sh BUILD_FOLDER}
build=$(cd "$build" && pwd) || exit 1
cd "$(dirname "$0")/../.."
source tests/unit/script_cases.sh
cases=$PWD/tests/cases/listed_miss
entries=(listed_miss_disable_release listed_miss_disable_near_rail)

# ctest writes its logs under the folder it is given, and this test runs
# inside a ctest of the build, so the build is read through a scratch folder
mkdir -p "$scratch/registered"
echo "subdirs(\"$build\")" > "$scratch/registered/CTestTestfile.cmake"

# also_holds NAME TEXT; the output of case NAME must hold TEXT as well
also_holds() {
    if ! grep -qF -- "$2" "$scratch/$1.out"; then
        echo "WRONG  $1: no \"$2\" in its output"
        failures=$((failures + 1))
    fi
}

# Without the kit the cases throw before any judgement, and each entry as
# registered must fail, with the cause in its output
for entry in "${entries[@]}"; do
    script_case "${entry}_unset_kit" fail "PDK_ROOT is not set" \
        env -u PDK_ROOT ctest --test-dir "$scratch/registered" -R "^$entry\$" --output-on-failure
    also_holds "${entry}_unset_kit" "The following tests FAILED:"
    also_holds "${entry}_unset_kit" "- $entry (Failed)"
done

# Stand-ins that print a given output under the properties of the near-rail
# entry, as ctest lists them, less its working folder. CMake drops a newline
# that opens a bracket argument, so each value is given one to drop.
ctest --test-dir "$scratch/registered" --show-only=json-v1 > "$scratch/registered.json" || exit 1
jq -r --arg entry listed_miss_disable_near_rail '
    .tests[] | select(.name == $entry) | .properties[] | select(.name != "WORKING_DIRECTORY")
    | "\(.name) [==[\n\(if (.value | type) == "array" then (.value | join(";")) else (.value | tostring) end)]==]"
' "$scratch/registered.json" > "$scratch/properties.txt" || exit 1
grep -q '^PASS_REGULAR_EXPRESSION ' "$scratch/properties.txt" \
    || { echo "WRONG  listed_miss_disable_near_rail has no PASS_REGULAR_EXPRESSION"; exit 1; }

mkdir -p "$scratch/stand_in"
sed '/^LISTED MISS /q' "$cases/recorded.out" > "$scratch/to_line.out"
sed '/^\[  FAILED  \] ListedMiss\.DisableHoldNearRailAgainstRelease (/q' "$cases/recorded.out" > "$scratch/to_case.out"

# stand_in NAME FILE SHELL_TAIL; prints FILE, then runs SHELL_TAIL
stand_in() {
    {
        echo "add_test($1 /bin/sh -c [==[cat '$2'; $3]==])"
        echo "set_tests_properties($1 PROPERTIES"
        cat "$scratch/properties.txt"
        echo ")"
    } >> "$scratch/stand_in/CTestTestfile.cmake"
}
stand_in recorded            "$cases/recorded.out"            "exit 1"
stand_in crash_at_exit       "$cases/recorded.out"            "kill -SEGV \$\$"
stand_in crash_after_line    "$scratch/to_line.out"           "kill -SEGV \$\$"
stand_in exit_after_line     "$scratch/to_line.out"           "exit 1"
stand_in exit_after_case     "$scratch/to_case.out"           "exit 1"
stand_in thrown_after_line   "$cases/thrown_after_line.out"   "exit 1"
stand_in second_failure      "$cases/second_failure.out"      "exit 1"
stand_in failure_before_line "$cases/failure_before_line.out" "exit 1"
stand_in passes              "$cases/passes.out"              "exit 0"
stand_in no_case             "$cases/no_case.out"             "exit 0"

# stand_in_case NAME pass|fail TEXT
stand_in_case() {
    script_case "$1" "$2" "$3" ctest --test-dir "$scratch/stand_in" -R "^$1\$"
}
stand_in_case recorded            pass "100% tests passed"
stand_in_case crash_at_exit       fail "Exception"
stand_in_case crash_after_line    fail "Exception"
stand_in_case exit_after_line     fail "Required regular expression not found"
stand_in_case exit_after_case     fail "Required regular expression not found"
stand_in_case thrown_after_line   fail "Required regular expression not found"
stand_in_case second_failure      fail "Error regular expression found in output"
stand_in_case failure_before_line fail "Error regular expression found in output"
stand_in_case passes              fail "Required regular expression not found"
stand_in_case no_case             fail "Required regular expression not found"

cases_done listed_miss_reason
