#!/bin/sh
# sh tb/logic.sh exits non-zero on any failure or unknown output. With --figures,
# as signoff's bench runs it, it exits 0 once the bench has run and printed its
# figures, so that a failing design is judged by those figures.
set -u

figures_only=0
if [ "${1:-}" = "--figures" ]; then
    figures_only=1
elif [ $# -gt 0 ]; then
    echo "usage: sh tb/logic.sh [--figures]"
    exit 2
fi

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1
log=$out/logic.log

if ! iverilog -g2012 -Wall -s logic_tb -o "$out/logic_tb.vvp" \
        tb/logic_tb.sv tb/logic_unit.sv \
        model/logread_pixel.sv model/logread_stage.sv model/logread_comparator.sv \
        model/logread_column.sv rtl/trim_ctrl.sv; then
    echo "logic: compilation failed"
    exit 1
fi

vvp -n "$out/logic_tb.vvp" > "$log" 2>&1
status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
    echo "logic: vvp exited with status $status"
    exit 1
fi

# the bench stops itself after a fixed simulated time
if grep -q "^FAIL time-out" "$log"; then
    echo "logic: the bench ran out of simulated time"
    exit 1
fi

for figure in failures unknown_outputs; do
    if [ "$(grep -cE "^$figure = [0-9]+\$" "$log")" -ne 1 ]; then
        echo "logic: $figure was not printed"
        exit 1
    fi
done

# cpu time, read back by scripts/cpu_report.py
times > "$out/times.txt"
python3 scripts/cpu_report.py --command "$out/times.txt" || echo "logic: CPU time not read"

[ "$figures_only" -eq 1 ] && exit 0

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
if [ "$failures" -ne 0 ] || [ "$unknown" -ne 0 ]; then
    echo "logic: $failures failures, $unknown unknown outputs"
    exit 1
fi
