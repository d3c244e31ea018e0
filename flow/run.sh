#!/usr/bin/env bash
# ============================================================================
# flow/run.sh   Run the stock ORFS flow on azot_ctrl
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd -P)"
work="$(realpath -m "${1:-$root/build/flow}")"

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"
for tool in make yosys openroad klayout; do
    command -v "$tool" > /dev/null || { echo "run.sh: missing tool $tool" >&2; exit 1; }
done

# Work folder
case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*)
        echo "run.sh: $work is inside FLOW_HOME" >&2; exit 1 ;;
    "$root"/build/*) ;;
    "$root"/*)
        echo "run.sh: $work is in the source tree, use build/" >&2; exit 1 ;;
esac

# Every run starts clean, because ORFS does not track changes of config.mk.
mkdir -p "$work"
cd "$work"
rm -rf logs/sky130hd/azot_ctrl objects/sky130hd/azot_ctrl \
       reports/sky130hd/azot_ctrl results/sky130hd/azot_ctrl

# Flow
# A caller's make flags would run the stock flow in parallel, whose stages
# then race for each other's files, so they are cleared.
unset MAKEFLAGS MFLAGS MAKELEVEL
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" finish
