#!/bin/sh
set -eu

work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
    echo "flow: name a work folder" >&2
    exit 1
fi
: "${FLOW_HOME:?is not set}"
: "${PDK_ROOT:?is not set}"

config=$(pwd)/flow/config.mk
mkdir -p "$work"
work=$(cd "$work" && pwd)
sta=$work/sta
rm -rf "$work/orfs" "$sta"
mkdir -p "$sta"

fail() {
    echo "flow: $1" >&2
    exit 1
}

number() {
    echo "$1" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$'
}

# keep the caller's make variables out of the flow
unset MAKEFLAGS MFLAGS MAKELEVEL

# scratch files of yosys-abc
export TMPDIR=/tmp

orfs() {
    make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$config" \
        WORK_HOME="$work/orfs" NUM_CORES=2 "$@"
}

setting() {
    orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# synthesis to routed and extracted layout
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
corners=$(setting CORNERS)
[ -n "$results" ] && [ -n "$reports" ] && [ -n "$corners" ] || fail "the flow's settings can't be read"

# timing, one session for each corner
setup=
hold=
for corner in $corners; do
    liberty=$(setting "$(echo "$corner" | tr '[:lower:]' '[:upper:]')_LIB_FILES")
    [ -n "$liberty" ] || fail "no Liberty for the corner $corner"
    if ! FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_CORNER=$corner FLOW_SLACK=$sta/$corner.txt \
        openroad -exit -no_init -threads 2 flow/timing.tcl > "$sta/$corner.log" 2>&1; then
        tail -n 30 "$sta/$corner.log" >&2
        fail "timing failed at the corner $corner, see $sta/$corner.log"
    fi
    read -r corner_setup corner_hold < "$sta/$corner.txt"
    number "$corner_setup" && number "$corner_hold" || fail "no slack read at the corner $corner"
    echo "$corner corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
    setup=$(echo "${setup:-$corner_setup} $corner_setup" | awk '{ print ($2 < $1) ? $2 : $1 }')
    hold=$(echo "${hold:-$corner_hold} $corner_hold" | awk '{ print ($2 < $1) ? $2 : $1 }')
done

# routing checks
[ -f "$reports/5_route_drc.rpt" ] || fail "the detailed router's DRC report is missing"
drc=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
if ! FLOW_RESULTS=$results FLOW_ANTENNAS=$sta/antennas.txt \
    openroad -exit -no_init -threads 2 flow/antennas.tcl > "$sta/antennas.log" 2>&1; then
    tail -n 30 "$sta/antennas.log" >&2
    fail "the antenna check failed, see $sta/antennas.log"
fi
read -r antennas < "$sta/antennas.txt"
number "$drc" && number "$antennas" || fail "no violation count read"
echo "routing: $drc DRC violations, $antennas nets with antenna violations"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + antennas))"

# cpu time, read back by scripts/cpu_report.py
times > "$work/times.txt"
python3 scripts/cpu_report.py --command "$work/times.txt" || echo "flow: CPU time not read"
