#!/usr/bin/env bash
# Sequencer bench in Verilator and reset test in Icarus, built from rtl/ on every run
set -euo pipefail

RUNNER=seq.sh
if [ ! -f verif/run_common.sh ]; then
    echo "$RUNNER: verif/run_common.sh is missing" >&2
    exit 1
fi
# shellcheck source=run_common.sh
source verif/run_common.sh

for tool in verilator iverilog vvp timeout make; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
    out=$SIGNOFF_DIR
else
    mkdir -p build/seq
    out=$(mktemp -d build/seq/run.XXXXXX)
fi
mkdir -p "$out"

sources=(rtl/golrin_seq.sv)
for file in "${sources[@]}" verif/golrin_seq_model.sv verif/seq_bench.sv verif/seq_reset.sv; do
    [ -f "$file" ] || fail "$file is missing"
done

# bench
# OBJCACHE is cleared so that no ccache on the host keeps objects between runs.
rm -rf "$out/bench"
OBJCACHE= timeout 300 verilator --binary --timing --no-sched-zero-delay -j 1 \
    --top-module seq_bench -Mdir "$out/bench" -o seq_bench \
    verif/golrin_seq_model.sv verif/seq_bench.sv "${sources[@]}" \
    > "$out/bench_build.log" 2>&1 || fail "the bench did not build" "$out/bench_build.log"
timeout 60 "$out/bench/seq_bench" > "$out/bench.log" 2>&1 \
    || fail "the bench simulation failed" "$out/bench.log"
bench_samples=$(read_count samples "$out/bench.log")
failures=$(read_count failures "$out/bench.log")
gated_edges=$(read_count gated_edges_after_ready "$out/bench.log")
power_up_cases=$(read_count power_up_cases "$out/bench.log")
[ "$bench_samples" -gt 0 ] || fail "the bench compared no samples" "$out/bench.log"
[ "$power_up_cases" -gt 0 ] || fail "the bench ran no power-up case" "$out/bench.log"

# reset test
iverilog -g2012 -Wall -s seq_reset -o "$out/reset.vvp" verif/seq_reset.sv "${sources[@]}" \
    > "$out/reset_build.log" 2>&1 || fail "the reset test did not build" "$out/reset_build.log"
timeout 60 vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1 \
    || fail "the reset simulation failed" "$out/reset.log"
reset_samples=$(read_count samples "$out/reset.log")
unknown_outputs=$(read_count unknown_outputs "$out/reset.log")
[ "$reset_samples" -gt 0 ] || fail "the reset test took no samples" "$out/reset.log"

# figures
echo "seq bench: $bench_samples samples compared with the model, $power_up_cases power-up cases," \
    "$gated_edges gated clock edges after ready, log $out/bench.log"
grep '^mismatch' "$out/bench.log" | head -n 20 || true
echo "seq reset: $reset_samples output samples, log $out/reset.log"
grep '^unknown output' "$out/reset.log" | head -n 20 || true
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
