#!/bin/bash

set -u

if [ ! -f flow/config.mk ] || [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "run.sh: start it in the project root with SIGNOFF_DIR set" >&2
    exit 1
fi
for variable in FLOW_HOME PDK_ROOT; do
    if [ -z "${!variable:-}" ]; then
        echo "run.sh: $variable is not set" >&2
        exit 1
    fi
done

root=$(pwd)
work=$(realpath -m "$SIGNOFF_DIR")
mkdir -p "$work" || exit 1
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
# Yosys's abc hangs on a long TMPDIR.
export TMPDIR=/tmp

# FLOW
# Two cores, because CI runs this beside the ngspice benches.
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2) > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
}
final=$work/results/sky130hd/sequencer/base/6_final.odb
if [ ! -f "$final" ]; then
    echo "run.sh: the flow left no $final" >&2
    exit 1
fi

# SIGN-OFF CORNERS
# Each corner gets its own session and its own extraction, slow with maximum RC and fast with
# minimum RC. Power is taken at typical.
for corner in slow fast typical; do
    case $corner in
        slow) liberty=ss_100C_1v60 rc=max ;;
        fast) liberty=ff_n40C_1v95 rc=min ;;
        typical) liberty=tt_025C_1v80 rc=nom ;;
    esac
    reports=$work/sta/$corner
    mkdir -p "$reports" || exit 1
    FINAL_ODB=$final \
    CORNER_NAME=$corner \
    CORNER_LIB=$lib/sky130_fd_sc_hd__$liberty.lib \
    CORNER_RC_RULES=$rules/rules.openrcx.sky130A.$rc.calibre \
    CORNER_REPORTS=$reports \
    SEQUENCER_SDC=$root/flow/constraint.sdc \
        openroad -exit -no_init flow/corner.tcl > "$reports/corner.log" 2>&1
    status=$?
    if [ $status -ne 0 ] || grep -q '^\[ERROR' "$reports/corner.log"; then
        tail -n 20 "$reports/corner.log" >&2
        echo "run.sh: the $corner corner failed, see $reports/corner.log" >&2
        exit 1
    fi
done

# FIGURES
python3 flow/figures.py "$work"
