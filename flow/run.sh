#!/usr/bin/env bash
# Stock ORFS flow on the sequencer, with its route violations and slack at each corner
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

cd "$(dirname "${BASH_SOURCE[0]}")/.."
root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/calboost_sequencer/base
logs=$work/logs/ihp-sg13g2/calboost_sequencer/base
liberty_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Last match of a pattern's one group in a file, which must be a number
read_figure() {
    local file=$1 pattern=$2 value
    [[ -s $file ]] || fail "$file is missing or empty"
    value=$(sed -nE "s/$pattern/\1/p" "$file" | tail -n 1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] ||
        fail "no figure for /$pattern/ in $file"
    echo "$value"
}

# Worst of setup and hold slack with one corner's Liberty loaded
corner_slack() {
    local corner=$1 liberty=$2 log=$work/slack_$1.log setup hold
    CORNER_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -threads 2 -exit flow/corner_slack.tcl >"$log" 2>&1 ||
        fail "timing at the $corner corner failed, see $log"
    setup=$(read_figure "$log" '^worst slack max (\S+)$') || exit 1
    hold=$(read_figure "$log" '^worst slack min (\S+)$') || exit 1
    awk -v setup="$setup" -v hold="$hold" 'BEGIN { print (setup < hold ? setup : hold) }'
}

# Flow from a clean work folder
rm -rf "$work"
mkdir -p "$work"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" >"$work/make.log" 2>&1) ||
    fail "make failed, see $work/make.log"

violations=$(read_figure "$logs/5_2_route.json" \
    '^\s*"detailedroute__route__drc_errors": *([0-9]+),?$') || exit 1
slow=$(corner_slack slow "$liberty_dir/sg13g2_stdcell_slow_1p08V_125C.lib") || exit 1
fast=$(corner_slack fast "$liberty_dir/sg13g2_stdcell_fast_1p32V_m40C.lib") || exit 1

echo "route_violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
