#!/bin/sh
# Place and route lc_seq with the kit's stock OpenROAD flow, then time the routed block at
# each corner: flow/run.sh OUTDIR (a folder under the project's build/).
#   OUTDIR/logs, reports, results, objects   the flow's own (WORK_HOME = OUTDIR)
#   OUTDIR/flow.log                          its make output
#   OUTDIR/sta_slow.rpt, sta_fast.rpt        flow/sta.tcl, one corner a session
#   OUTDIR/status                            each step's exit code and the run's time
# flow/figures.py OUTDIR reads the figures. Exit non-zero when a step fails.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 1 ] || { echo "usage: flow/run.sh OUTDIR" >&2; exit 2; }
mkdir -p "$1" && OUT=$(cd "$1" && pwd)
case "$OUT" in
  "$ROOT"/build/*) ;;
  *) echo "run.sh: OUTDIR must be under $ROOT/build" >&2; exit 2 ;;
esac
: "${FLOW_HOME:?run.sh: FLOW_HOME (the flow's folder, /opt/orfs/flow) is not set}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# A fresh run each time: nothing of an earlier run may stand in for this one's.
rm -rf "$OUT/logs" "$OUT/reports" "$OUT/results" "$OUT/objects"
rm -f "$OUT/flow.log" "$OUT/status" "$OUT"/sta_*
start=$(date +%s)
cd "$OUT" || exit 2
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$OUT" \
  > flow.log 2>&1
rc=$?
echo "flow_rc = $rc" > status
if [ $rc -ne 0 ]; then
  tail -20 flow.log >&2
  echo "run.sh: the flow failed (rc $rc): see $OUT/flow.log" >&2
  exit 1
fi

ODB="$OUT/results/ihp-sg13g2/lc_seq/base/6_final.odb"
for corner in slow fast; do
  LC_CORNER=$corner LC_ODB="$ODB" LC_OUT="$OUT/sta_$corner.rpt" LC_SDC="$ROOT/flow/lc_seq.sdc" \
    openroad -no_init -threads 1 -exit "$ROOT/flow/sta.tcl" > "sta_$corner.log" 2>&1
  rc=$?
  echo "sta_${corner}_rc = $rc" >> status
  if [ $rc -ne 0 ]; then
    tail -20 "sta_$corner.log" >&2
    echo "run.sh: timing at $corner failed (rc $rc): see $OUT/sta_$corner.log" >&2
    exit 1
  fi
done
echo "run_seconds = $(( $(date +%s) - start ))" >> status
echo "run.sh: lc_seq routed and timed in $(( $(date +%s) - start )) s: $OUT"
