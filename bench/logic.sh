#!/usr/bin/env bash
# Logic bench: the Verilator bench around the behavioural bit loop and the Icarus reset test
set -u -o pipefail

cd "$(dirname "$0")/.."
log=build/logic/bench.log
mkdir -p build/logic
: > "$log"

fail() {
    echo "logic bench: $*" >&2
    exit 1
}

figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" <<< "$2" | tail -n 1
}

for tool in make verilator iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# Build
make build/logic/bench/sar_logic_tb build/logic/reset/sar_reset_tb.vvp >> "$log" 2>&1 \
    || fail "build failed, see $log"

# Verilator bench
bench_output=$(build/logic/bench/sar_logic_tb 2>&1)
status=$?
echo "$bench_output" >> "$log"
[ "$status" -eq 0 ] || fail "the Verilator bench exited with status $status, see $log"
failures=$(figure failures "$bench_output")
codes=$(figure codes_checked "$bench_output")
[ -n "$failures" ] && [ -n "$codes" ] || fail "no figures from the Verilator bench, see $log"

# Icarus reset test
reset_output=$(vvp -n build/logic/reset/sar_reset_tb.vvp 2>&1)
status=$?
echo "$reset_output" >> "$log"
[ "$status" -eq 0 ] || fail "the reset test exited with status $status, see $log"
unknown=$(figure unknown_outputs "$reset_output")
[ -n "$unknown" ] || fail "no figure from the reset test, see $log"

echo "failures = $failures"
echo "codes_checked = $codes"
echo "unknown_outputs = $unknown"
