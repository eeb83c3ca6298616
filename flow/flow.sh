#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh   doura_ctrl from the repository's RTL through the stock flow
# ----------------------------------------------------------------------------
# Usage: flow/flow.sh [RUN_FOLDER] [flow targets...]
# Runs the OpenROAD flow of $FLOW_HOME with flow/config.mk, keeping every
# result in RUN_FOLDER (default build/flow). The flow's own "make lvs" fails
# as installed and is not run.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
shift || true
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }
mkdir -p "$work"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" DOURA_ROOT="$root" \
    WORK_HOME="$work" "${@:-finish}"
