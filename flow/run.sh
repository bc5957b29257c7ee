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

flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" "$@"
}

# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------
# Every OpenROAD step reads the Liberty of both corners, about 6.5 of its
# CPU seconds, and a third of that went to gunzip. The steps read plain
# copies made once in the run folder. The synthesis keeps the platform's
# files.
mkdir -p "$work/lib"
declare -A plain
for corner in SLOW FAST; do
  list=$(flow_make -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p")
  if [ -z "$list" ]; then
    echo "the flow gave no ${corner}_LIB_FILES" >&2
    exit 1
  fi
  copies=()
  for lib in $list; do
    case "$lib" in
      *.gz) copy="$work/lib/$(basename "$lib" .gz)"
            gzip -dc "$lib" > "$copy" ;;
      *)    copy="$lib" ;;
    esac
    copies+=("$copy")
  done
  plain[$corner]="${copies[*]}"
done

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
flow_make SLOW_LIB_FILES="${plain[SLOW]}" FAST_LIB_FILES="${plain[FAST]}" "${@:-finish}"
