#!/usr/bin/env bash
# ============================================================================
# interrupt.sh   runs stopped by signal leave no child
# ============================================================================
# Usage: interrupt.sh TOOL
# Each case starts a run with an empty cache, waits for its ngspice or Magic
# children, signals the run, and then looks for those children by process id.
set -uo pipefail
cd "$(dirname "$0")/../.."
tool=$1
scratch=$(mktemp -d) || exit 1
trap 'rm -rf "$scratch"' EXIT
failures=0

wrong() {
    echo "WRONG  $1"
    failures=$((failures + 1))
}

# Process ids of every descendant of a process
descendants() {
    local child
    for child in $(pgrep -P "$1"); do
        echo "$child"
        descendants "$child"
    done
}

# interrupt NAME "SIGNALS" PROGRAM -- ARGUMENTS...; PROGRAM starts the names
# of the children waited for (Magic runs as magicdnull), and the signals are
# sent in order, the last one ending the run. A background job of a script
# ignores SIGINT, so the run starts with the default action restored, and
# IGNORED names signals that the run starts ignoring, as under nohup.
interrupt() {
    local name=$1 signals=$2 program=$3
    shift 4
    local folder="$scratch/$name"
    mkdir -p "$folder"
    local start=(env --default-signal=INT)
    [ -n "${IGNORED:-}" ] && start=(env --ignore-signal="$IGNORED")
    BAY_MILLER_CACHE="$folder/cache" "${start[@]}" "$tool" "$@" > "$folder/run.out" 2>&1 &
    local run=$!

    # Up to 600 looks, 0.1 s apart, for the first children
    local children="" look
    for look in $(seq 600); do
        children=$(for pid in $(descendants "$run"); do
            case "$(cat "/proc/$pid/comm" 2>/dev/null)" in "$program"*) echo "$pid" ;; esac
        done)
        [ -n "$children" ] && break
        kill -0 "$run" 2> /dev/null || break
        sleep 0.1
    done
    if [ -z "$children" ]; then
        wait "$run"
        wrong "$name: no $program child was seen; run output:"
        sed 's/^/       /' "$folder/run.out"
        return
    fi
    local all
    all=$(descendants "$run")

    local before=$failures signal
    for signal in $signals; do
        kill "-$signal" "$run"
    done
    wait "$run"
    local status=$?
    local expected=$((128 + $(kill -l "$signal")))
    [ $status -eq $expected ] || wrong "$name: exit status $status, not $expected"
    grep -q "stopped by SIG$signal" "$folder/run.out" || wrong "$name: no line naming SIG$signal"

    # Every descendant seen before the signal is gone, its group too
    local pid
    for pid in $all; do
        if [ -e "/proc/$pid" ]; then
            wrong "$name: process $pid ($(cat "/proc/$pid/comm" 2>/dev/null)) outlived the run"
            kill -9 "$pid" 2> /dev/null
        fi
    done
    for pid in $children; do
        if pgrep -g "$pid" > /dev/null; then
            wrong "$name: the process group of $program $pid outlived the run"
            pkill -9 -g "$pid"
        fi
    done

    # No unfinished file, and no library from a stopped run
    local left
    left=$(find "$folder" -name '*.tmp' -o -name '*.lib' | head -5)
    [ -z "$left" ] || wrong "$name: files left behind: $left"
    [ $failures -eq $before ] && echo "ok     $name: $(echo $children | wc -w) $program children seen," \
        "$(echo $all | wc -w) processes in all, exit $status"
    sed 's/^/       /' "$folder/run.out" | tail -3
}

char_run=(char --cells tests/cases/char/inverter.txt --corner tt_1v50_085C --jobs 2)
interrupt char_int  INT  ngspice -- "${char_run[@]}" --out "$scratch/char_int/lib"
interrupt char_term TERM ngspice -- "${char_run[@]}" --out "$scratch/char_term/lib"
interrupt bus_term  TERM magic   -- bus --bits 3 --length 300um --lib samples/lib --jobs 2 --out "$scratch/bus_term/bus"

# A run started ignoring SIGHUP keeps ignoring it, so the SIGTERM after it ends the run
IGNORED=HUP interrupt char_nohup "HUP TERM" ngspice -- "${char_run[@]}" --out "$scratch/char_nohup/lib"

[ $failures -eq 0 ] || { echo "$failures case(s) wrong"; exit 1; }
echo "all interrupt cases right"
