#!/usr/bin/env bash
# Run the SAR logic testbenches in Icarus

set -u
cd "$(dirname "$0")/../.."

models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
build=build/rtl
mkdir -p "$build"

# With --figure, exit 0 once every bench has run and leave its failures to the figures, as a
# signoff command bench must. Without it, any failed test fails the script.
figure=0
if [ "${1:-}" = "--figure" ]; then
    figure=1
    shift
fi

total_passed=0
total_failed=0
broken=0

benches=("$@")
[ "${#benches[@]}" -gt 0 ] || benches=(tb_sar_logic tb_sar_reset)

for bench in "${benches[@]}"; do
    echo "== $bench"

    # Add the analog model to the logic bench
    sources=("tests/rtl/$bench.sv" rtl/sar_logic.sv)
    plusargs=()
    if [ "$bench" = tb_sar_logic ]; then
        sources+=(model/amesar_model.sv)
        plusargs=(+model_parameters=tests/cases/model_typical_parameters.txt +model_seed=1)
    fi

    # Compile the bench with the cell models as libraries
    if ! iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.01' -s "$bench" -o "$build/$bench.vvp" \
            "${sources[@]}" -l "$models/primitives.v" -l "$models/sky130_fd_sc_hd.v"; then
        echo "$bench did not compile"
        broken=$((broken + 1))
        continue
    fi

    # Run it and take its own count, which must be there
    vvp -n "$build/$bench.vvp" "${plusargs[@]}" | tee "$build/$bench.log"
    status=${PIPESTATUS[0]}
    if [ "$status" -ne 0 ]; then
        echo "$bench stopped with exit status $status"
        broken=$((broken + 1))
        continue
    fi
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/$bench.log" | tail -1)
    if [ -z "$summary" ]; then
        echo "$bench printed no result"
        broken=$((broken + 1))
        continue
    fi
    passed=$(echo "$summary" | cut -d' ' -f1)
    failed=$(echo "$summary" | cut -d' ' -f3)
    total_passed=$((total_passed + passed))
    total_failed=$((total_failed + failed))

    # Print the failure count as a figure where the bench has not
    if [ "$figure" -eq 1 ] && ! grep -qE '^failures = [0-9]+$' "$build/$bench.log"; then
        echo "failures = $failed"
    fi
done

echo "$total_passed passed, $total_failed failed"
if [ "$broken" -gt 0 ]; then
    echo "$broken of ${#benches[@]} benches did not run to their result"
    exit 1
fi
[ "$figure" -eq 1 ] || [ "$total_failed" -eq 0 ]
