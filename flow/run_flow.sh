#!/usr/bin/env bash
# Stock OpenROAD flow of tx_digital, one run folder a run
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 RUN_DIR [MAKE_TARGET...]" >&2
  exit 2
fi
run_dir=$(realpath -m "$1")
shift
flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

mkdir -p "$run_dir"
cd "$run_dir"
exec make -f "$flow_home/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$run_dir" \
  NUM_CORES="${NUM_CORES:-4}" \
  "${@:-finish}"
