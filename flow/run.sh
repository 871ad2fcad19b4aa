#!/usr/bin/env bash
# Hardens grenlo_seq with the kit's stock OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2)
# into WORK, then reads the routed block at the slow and fast corners (flow/report.tcl).
#   flow/run.sh WORK      (from anywhere; WORK holds logs/ objects/ reports/ results/)
# Two threads; nothing is written under $FLOW_HOME.
set -euo pipefail
[[ $# -eq 1 ]] || { echo "usage: flow/run.sh WORK" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      GRENLO_ROOT="$root" NUM_CORES=2)
"${orfs[@]}" finish
"${orfs[@]}" drc
results=$work/results/ihp-sg13g2/grenlo_seq/base
reports=$work/reports/ihp-sg13g2/grenlo_seq/base
RESULTS_DIR=$results REPORTS_DIR=$reports PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
  openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" > "$reports/grenlo_seq_signoff.log"
