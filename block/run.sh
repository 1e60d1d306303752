#!/usr/bin/env bash
# Run the OpenROAD flow on one block config: block/run.sh CONFIG WORK_HOME [TARGET]
set -euo pipefail

if [ $# -lt 2 ] || [ $# -gt 3 ]; then
  echo "usage: block/run.sh CONFIG WORK_HOME [TARGET]" >&2
  exit 2
fi
config=$(realpath "$1")
mkdir -p "$2"
work=$(realpath "$2")
target=${3:-finish}

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# The CPU budget of the block stage assumes two threads.
export NUM_CORES=2

# PDK names another kit on some machines, and the flow has no use for it.
unset PDK

# Start from an empty run folder so every run is a whole flow.
flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$config" WORK_HOME="$work")
"${flow[@]}" clean_all > /dev/null
"${flow[@]}" "$target"
