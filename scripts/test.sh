#!/bin/sh
passed=0
failed=0

if "${PYTHON:-python3}" -m pytest -q tests; then
    passed=$((passed + 1))
else
    failed=$((failed + 1))
fi

for config in "$@"; do
    echo "== signoff run $config"
    if signoff run "$config"; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi
done

echo "== signoff/pending"
if [ -f signoff/pending ]; then
    cat signoff/pending
else
    echo "(none)"
fi

# cpu time of this run and of each bench, from the lines that the runs print
echo "== CPU time"
mkdir -p build
times > build/test_times.txt
folders=
for config in "$@"; do
    folders="$folders build/signoff/$(basename "$config" .toml)"
done
if "${PYTHON:-python3}" scripts/cpu_report.py --times build/test_times.txt $folders; then
    passed=$((passed + 1))
else
    failed=$((failed + 1))
fi

echo "test: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
