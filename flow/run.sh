#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  band logic through the stock ORFS flow
# ---------------------------------------------------------------------------
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: flow/run.sh RUN_FOLDER [make target]" >&2
  exit 2
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift

case "$work" in
  "$FLOW_HOME"*) echo "run folder inside FLOW_HOME: $work" >&2; exit 2 ;;
esac

exec make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$FLOW_HOME" "${@:-finish}"
