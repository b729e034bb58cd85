#!/bin/sh
set -u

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
