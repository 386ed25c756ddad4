#!/usr/bin/env bash
# ============================================================================
# command_line.sh   bad input refused before any simulation
# ============================================================================
# Usage: command_line.sh TOOL
set -uo pipefail
cd "$(dirname "$0")/../.."
tool=$1
source tests/unit/script_cases.sh

# Stand-ins for ngspice and Magic record every start, so a case that reaches
# a simulation or a layout leaves a mark
mkdir -p "$scratch/bin"
for program in ngspice magic; do
    printf '#!/bin/sh\necho "%s $*" >> "%s/started"\nexit 1\n' "$program" "$scratch" > "$scratch/bin/$program"
    chmod +x "$scratch/bin/$program"
done
system_path=$PATH
export PATH="$scratch/bin:$PATH"
export BAY_MILLER_CACHE="$scratch/cache"

cells=tests/cases/char
printf 'sky130_fd_sc_hd__inv_2\n\x00\x01\x7fELF\n' > "$scratch/not_text.txt"
touch "$scratch/a_file"

# char CASE pass|fail TEXT ARGUMENTS...
char() {
    local name=$1 wanted=$2 text=$3
    shift 3
    script_case "$name" "$wanted" "$text" "$tool" char "$@"
}
good=(--cells "$cells/inverter.txt" --corner tt_1v50_085C --out "$scratch/out")

# Counts
char jobs_zero      fail "--jobs: takes a whole number of workers from 1 to 256, not '0'"   "${good[@]}" --jobs 0
char jobs_word      fail "--jobs: takes a whole number of workers from 1 to 256, not 'abc'" "${good[@]}" --jobs abc
char jobs_escape    fail "not '1\\x1b]0;title\\x07'" "${good[@]}" --jobs $'1\e]0;title\a'
char corner_escape  fail "corner 'tt\\x1b[2J_1v50_085C'" \
    --cells "$cells/inverter.txt" --corner $'tt\e[2J_1v50_085C' --out "$scratch/out"
for name in jobs_escape corner_escape; do
    if grep -q $'\e' "$scratch/$name.out"; then
        echo "WRONG  $name: the message echoes the escape byte"
        failures=$((failures + 1))
    fi
done
char jobs_past      fail "--jobs: takes a whole number of workers from 1 to 256, not '257'" "${good[@]}" --jobs 257

# Cell lists
char list_not_text  fail "is not a text file: byte 0x00 on line 2" \
    --cells "$scratch/not_text.txt" --corner tt_1v50_085C --out "$scratch/out"
char list_twice     fail "names sky130_fd_sc_hd__inv_2 twice, on lines 2 and 4" \
    --cells "$cells/cell_twice.txt" --corner tt_1v50_085C --out "$scratch/out"
char list_missing   fail "cannot read cell list $scratch/absent.txt: No such file or directory" \
    --cells "$scratch/absent.txt" --corner tt_1v50_085C --out "$scratch/out"
char list_folder    fail "cell list $scratch is a folder" --cells "$scratch" --corner tt_1v50_085C --out "$scratch/out"
char nothing_built  fail "can be built yet, so no library would be written" \
    --cells "$cells/flip_flop_only.txt" --corner tt_1v50_085C --out "$scratch/out"

# Output folder: a file in its path, and a place that takes no folder even as root
char out_file       fail "--out: cannot make the folder $scratch/a_file/tt_1v50_085C" \
    --cells "$cells/inverter.txt" --corner tt_1v50_085C --out "$scratch/a_file"
char out_proc       fail "--out: cannot make the folder /proc/self/tt_1v50_085C" \
    --cells "$cells/inverter.txt" --corner tt_1v50_085C --out /proc/self

# Corners: aliases read into one name, and names that cannot be read
char alias_order    fail "corner tt_085C_1v50 is read as tt_1v50_085C" \
    --cells "$cells/flip_flop_only.txt" --corner tt_085C_1v50 --out "$scratch/out"
char alias_digits   fail "corner tt_1v5_085C is read as tt_1v50_085C" \
    --cells "$cells/flip_flop_only.txt" --corner tt_1v5_085C --out "$scratch/out"
char alias_shipped  fail "corner tt_1v8_100C is read as tt_100C_1v80" \
    --cells "$cells/flip_flop_only.txt" --corner tt_1v8_100C --out "$scratch/out"
char corner_short   fail "corner 'tt_1v50': missing temperature token (085C)" \
    --cells "$cells/inverter.txt" --corner tt_1v50 --out "$scratch/out"
char corner_fine    fail "corner 'tt_1v5004_085C': supply '1v5004' is finer than 1 mV" \
    --cells "$cells/inverter.txt" --corner tt_1v5004_085C --out "$scratch/out"
char corner_supply  fail "corner tt_0v00_085C: supply 0.000 V lies outside the kit's shipped supplies, 1.28 to 1.95 V" \
    --cells "$cells/inverter.txt" --corner tt_0v00_085C --out "$scratch/out"
char corner_heat    fail "corner tt_1v50_850C: temperature 850 C lies outside -40 to 150 C" \
    --cells "$cells/inverter.txt" --corner tt_1v50_850C --out "$scratch/out"
char corner_process fail "corner 'nokit_1v50_085C': unknown process 'nokit'" \
    --cells "$cells/inverter.txt" --corner nokit_1v50_085C --out "$scratch/out"

# bus
script_case bus_jobs  fail "--jobs: takes a whole number of workers from 1 to 256, not '0'" \
    "$tool" bus --length 300um --jobs 0
script_case bus_bits  fail "--bits: takes a whole number of wires from 3 to 16, not '17'" \
    "$tool" bus --length 300um --bits 17
script_case bus_out   fail "--out: cannot make the folder $scratch/a_file/met2_3b_300um_min_tt_1v50_085C" \
    "$tool" bus --length 300um --bits 3 --corner tt_085C_1v50 --lib samples/lib --out "$scratch/a_file"
script_case bus_alias fail "corner tt_085C_1v50 is read as tt_1v50_085C" \
    "$tool" bus --length 300um --bits 3 --corner tt_085C_1v50 --lib samples/lib --out "$scratch/a_file"
script_case no_command fail "name a command" "$tool"

# Nothing above may have started ngspice or Magic, or written a library
if [ -e "$scratch/started" ]; then
    echo "WRONG  a bad input reached a simulation or a layout:"
    sed 's/^/       /' "$scratch/started"
    failures=$((failures + 1))
fi
if [ -n "$(find "$scratch/out" -name '*.lib' 2>/dev/null)" ]; then
    echo "WRONG  a bad input wrote a library"
    failures=$((failures + 1))
fi

# The version names the ngspice on PATH, and fails with none
script_case version          pass "ngspice: ngspice-" env PATH="$system_path" "$tool" --version
script_case version_stand_in fail "printed no version line" "$tool" --version
script_case version_none     fail "ngspice: not found on PATH" env PATH=/nonexistent "$tool" --version
rm -f "$scratch/started"
cases_done "command-line"
