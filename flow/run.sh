#!/bin/bash
# usage: flow/run.sh WORK_DIR [PERIOD_NS]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh WORK_DIR [PERIOD_NS]}
period=${2:-25}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

mkdir -p "$work"
work=$(cd "$work" && pwd)

# one variant per clock period, so that runs at different periods never share results
export BOOTA_CLOCK_PERIOD=$period
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT="period_${period}ns"
