#!/usr/bin/env bash
# Pin model bench in Icarus, built from rtl/ and verif/ on every run
set -euo pipefail

RUNNER=pins.sh
if [ ! -f verif/run_common.sh ]; then
    echo "$RUNNER: verif/run_common.sh is missing" >&2
    exit 1
fi
# shellcheck source=run_common.sh
source verif/run_common.sh

for tool in iverilog vvp timeout; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
    out=$SIGNOFF_DIR
else
    mkdir -p build/pins
    out=$(mktemp -d build/pins/run.XXXXXX)
fi
mkdir -p "$out"

sources=(rtl/golrin_seq.sv rtl/golrin_pins.sv verif/golrin_seq_model.sv verif/pins_bench.sv)
for file in "${sources[@]}"; do
    [ -f "$file" ] || fail "$file is missing"
done

# build
# Icarus reports a construct it can't handle with "sorry", and the image may then run.
rm -f "$out/pins.vvp"
iverilog -g2012 -Wall -s pins_bench -o "$out/pins.vvp" "${sources[@]}" \
    > "$out/build.log" 2>&1 || fail "the bench did not build" "$out/build.log"
if grep -qi 'sorry' "$out/build.log"; then
    fail "Icarus could not handle part of the bench" "$out/build.log"
fi

# run
timeout 60 vvp -n "$out/pins.vvp" > "$out/bench.log" 2>&1 \
    || fail "the bench simulation failed" "$out/bench.log"

# Every line of the log must be a mismatch, a count or the finish, so a runtime
# warning or error can't pass unread.
unread=$(grep -v -E '^mismatch |^(samples|scenarios|failures) = [0-9]+$|: \$finish called at [0-9]+ \(1ps\)$' \
    "$out/bench.log" || true)
[ -z "$unread" ] || fail "unread line in the bench log: $(printf '%s\n' "$unread" | head -n 1)"

samples=$(read_count samples "$out/bench.log")
scenarios=$(read_count scenarios "$out/bench.log")
failures=$(read_count failures "$out/bench.log")
[ "$samples" -gt 0 ] || fail "the bench compared no samples" "$out/bench.log"
[ "$scenarios" -gt 0 ] || fail "the bench ran no scenario" "$out/bench.log"
mismatches=$(grep -c '^mismatch ' "$out/bench.log" || true)
[ "$mismatches" -eq "$failures" ] \
    || fail "$mismatches mismatch lines for $failures failures" "$out/bench.log"

# figures
echo "pins bench: $scenarios scenarios, $samples samples compared with the reference, log $out/bench.log"
grep '^mismatch' "$out/bench.log" | head -n 20 || true
echo "failures = $failures"
