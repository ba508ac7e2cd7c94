# Helpers of the logic bench scripts, sourced with RUNNER set to the script's name

fail() {
    echo "$RUNNER: $1" >&2
    if [ -n "${2:-}" ] && [ -f "$2" ]; then
        tail -n 20 "$2" >&2
    fi
    exit 1
}

# The count must stand once, on its own line, or the run is void.
read_count() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [ -z "$lines" ] || [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
        fail "no single '$name = N' line in $log" "$log"
    fi
    echo "${lines##* = }"
}
