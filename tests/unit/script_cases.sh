# ============================================================================
# script_cases.sh   pass and fail cases of a project script
# ============================================================================
# Sourced by the shell tests. Output of each case goes under a fresh scratch
# folder, removed on exit.
scratch=$(mktemp -d) || exit 1
trap 'rm -rf "$scratch"' EXIT
failures=0

# script_case NAME pass|fail TEXT COMMAND...; the output must hold TEXT
script_case() {
    local name=$1 wanted=$2 text=$3
    shift 3
    "$@" > "$scratch/$name.out" 2>&1
    local status=$? got=pass
    [ $status -eq 0 ] || got=fail
    if [ "$got" = "$wanted" ] && grep -qF -- "$text" "$scratch/$name.out"; then
        echo "ok     $name ($got)"
    else
        echo "WRONG  $name: expected $wanted with \"$text\", got $got"
        failures=$((failures + 1))
    fi
    sed 's/^/       /' "$scratch/$name.out"
}

# Status of the whole test
cases_done() {
    [ $failures -eq 0 ] || { echo "$failures case(s) wrong"; exit 1; }
    echo "all $1 cases right"
}
