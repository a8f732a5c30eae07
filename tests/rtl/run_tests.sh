#!/usr/bin/env bash
# Run the SAR logic testbenches in Icarus

set -u
cd "$(dirname "$0")/../.."

models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
build=build/rtl
mkdir -p "$build"

total_passed=0
total_failed=0

benches=("$@")
[ "${#benches[@]}" -gt 0 ] || benches=(tb_sar_logic tb_sar_reset)

for bench in "${benches[@]}"; do
    echo "== $bench"

    # Compile the bench with the cell models as libraries
    if ! iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.01' -s "$bench" -o "$build/$bench.vvp" \
            "tests/rtl/$bench.sv" rtl/sar_logic.sv \
            -l "$models/primitives.v" -l "$models/sky130_fd_sc_hd.v"; then
        echo "$bench did not compile"
        total_failed=$((total_failed + 1))
        continue
    fi

    # Run it and take its own count, which must be there
    vvp -n "$build/$bench.vvp" | tee "$build/$bench.log"
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/$bench.log" | tail -1)
    if [ -z "$summary" ]; then
        echo "$bench printed no result"
        total_failed=$((total_failed + 1))
        continue
    fi
    total_passed=$((total_passed + $(echo "$summary" | cut -d' ' -f1)))
    total_failed=$((total_failed + $(echo "$summary" | cut -d' ' -f3)))
done

echo "$total_passed passed, $total_failed failed"
[ "$total_failed" -eq 0 ]
