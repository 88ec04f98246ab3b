#!/usr/bin/env bash
# Stock OpenROAD flow on pqo_bandsel
set -euo pipefail

if [[ $# -lt 1 || $# -gt 2 || ( $# -eq 2 && $2 != synth ) ]]; then
    echo "usage: flow/run.sh WORK_DIR [synth]" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
work_dir=$(realpath -m "$1")
target=${2:-finish}
case $work_dir/ in
    "$flow_dir"/*) echo "run.sh: the work folder must lie outside $flow_dir" >&2; exit 2 ;;
esac

# At most four cores, since the flow shares the machine with simulations
cores=$(nproc)
(( cores > 4 )) && cores=4
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Keep TMPDIR short, because abc inside Yosys hangs on a long one.
export TMPDIR=/tmp

mkdir -p "$work_dir"
cd "$work_dir"
echo "run.sh: $target of pqo_bandsel in $work_dir on $cores cores"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_dir" \
    NUM_CORES="$cores" "$target"
echo "run.sh: $target done in $(( $(date +%s) - start )) s"
