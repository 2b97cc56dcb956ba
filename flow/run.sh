#!/bin/sh
# Stock OpenROAD flow for the hilock logic: flow/run.sh OUTDIR
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: flow/run.sh OUTDIR}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Yosys's abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then export TERM=xterm; fi

export HILOCK_ROOT="$root"
export NUM_CORES="${NUM_CORES:-2}"
orfs() {
  make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES="$NUM_CORES" "$@"
}
setting() {
  orfs "print-$1" | sed -n "s/^$1: //p"
}

# Run the flow to the routed GDS
echo "flow: hilock_ctrl on sky130hd in $out with $NUM_CORES cores"
start=$(date +%s)
cd "$out"
if ! orfs > "$out/flow.log" 2>&1; then
  tail -30 "$out/flow.log"
  echo "flow: failed, log in $out/flow.log" >&2
  exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s"

# Time the routed block at each corner in its own session
results="$out/results/sky130hd/hilock/base"
counts=1
for corner in $(setting CORNERS); do
  upper=$(echo "$corner" | tr a-z A-Z)
  echo "flow: timing at the $corner corner"
  FLOW_CORNER=$corner FLOW_LIBERTY=$(setting "${upper}_LIB_FILES") FLOW_COUNTS=$counts \
  FLOW_ODB="$results/6_final.odb" FLOW_SPEF="$results/6_final.spef" FLOW_SDC="$root/flow/constraint.sdc" \
  FLOW_ANTENNA_REPORT="$out/final_antenna.rpt" FLOW_DRC_REPORT="$out/final_drc.rpt" \
    openroad -no_init -no_splash -exit -threads "$NUM_CORES" "$root/flow/report.tcl" > "$out/report_$corner.log" 2>&1 \
    || { tail -20 "$out/report_$corner.log"; echo "flow: timing at $corner failed" >&2; exit 1; }
  counts=0
done
echo "flow: done in $(( $(date +%s) - start )) s"
