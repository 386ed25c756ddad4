#!/usr/bin/env bash
# ============================================================================
# timeout_check.sh   check-timeouts on this build and scratch projects
# ============================================================================
set -uo pipefail
build=${1:?usage: timeout_check.sh BUILD_FOLDER}
cd "$(dirname "$0")/../.."
source tests/unit/script_cases.sh
script=scripts/check-timeouts

# scratch_project NAME CMAKE_LINES; a CMake project of ctest entries only
scratch_project() {
    local folder=$scratch/$1
    mkdir -p "$folder"
    {
        echo "cmake_minimum_required(VERSION 3.20)"
        echo "project($1 LANGUAGES NONE)"
        echo "enable_testing()"
        echo "$2"
    } > "$folder/CMakeLists.txt"
    cmake -S "$folder" -B "$folder/build" -G Ninja > "$folder/configure.out" 2>&1 \
        || { echo "WRONG  $1: scratch project did not configure"; cat "$folder/configure.out"; failures=$((failures + 1)); }
}

# This build, with every entry registered in it
script_case build pass "entries have a time-out" "$script" "$build"

# Entries with and without a time-out; an entry from an include file stands
# for the gtest cases, which come in the same way
scratch_project all_set "add_test(NAME long COMMAND true)
set_tests_properties(long PROPERTIES TIMEOUT 300)
add_test(NAME short COMMAND true)
set_tests_properties(short PROPERTIES TIMEOUT 0.1)"
script_case all_set pass "all 2 entries have a time-out" "$script" "$scratch/all_set/build"

scratch_project one_without "add_test(NAME timed COMMAND true)
set_tests_properties(timed PROPERTIES TIMEOUT 60)
add_test(NAME untimed COMMAND true)"
script_case one_without fail "untimed has no TIMEOUT" "$script" "$scratch/one_without/build"

scratch_project zero "add_test(NAME zero COMMAND true)
set_tests_properties(zero PROPERTIES TIMEOUT 0)"
script_case zero fail "zero has TIMEOUT 0.0, which ctest takes as none" "$script" "$scratch/zero/build"

scratch_project included "add_test(NAME timed COMMAND true)
set_tests_properties(timed PROPERTIES TIMEOUT 60)
file(WRITE \${CMAKE_CURRENT_BINARY_DIR}/more.cmake \"add_test(Suite.Case true)\\n\")
set_property(DIRECTORY APPEND PROPERTY TEST_INCLUDE_FILES \${CMAKE_CURRENT_BINARY_DIR}/more.cmake)"
script_case included fail "Suite.Case has no TIMEOUT" "$script" "$scratch/included/build"

scratch_project empty ""
script_case empty fail "no ctest entry is listed" "$script" "$scratch/empty/build"

# Missing and garbled inputs
script_case missing_folder fail "holds no CTestTestfile.cmake" "$script" "$scratch/absent"
mkdir -p "$scratch/garbled_folder"
echo 'add_test(broken "unclosed' > "$scratch/garbled_folder/CTestTestfile.cmake"
script_case garbled_folder fail "could not list" "$script" "$scratch/garbled_folder"
echo '{"kind": "ctestInfo", "tests": [' > "$scratch/garbled.json"
script_case garbled_json fail "is not a ctest listing" "$script" --json "$scratch/garbled.json"
echo '{"kind": "ctestInfo", "version": {"major": 1}}' > "$scratch/no_tests.json"
script_case no_tests_json fail "is not a ctest listing" "$script" --json "$scratch/no_tests.json"
script_case arguments fail "usage" "$script"

# An entry half a second past its time-out fails ctest, and one half a
# second inside passes
scratch_project past_limit "add_test(NAME slow COMMAND sleep 1.5)
set_tests_properties(slow PROPERTIES TIMEOUT 1)
add_test(NAME quick COMMAND sleep 0.5)
set_tests_properties(quick PROPERTIES TIMEOUT 1)"
script_case past_limit fail "slow (Timeout)" ctest --test-dir "$scratch/past_limit/build"
script_case inside_limit pass "100% tests passed" ctest --test-dir "$scratch/past_limit/build" -R '^quick$'

cases_done timeout_check
