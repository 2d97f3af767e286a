#!/usr/bin/env bash
# ============================================================================
# run.sh  klaro_ctrl through the stock OpenROAD flow
# ============================================================================
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
here=$(realpath "$(dirname "$0")")
root=$(dirname "$here")
work=$(realpath -m "$1")

# Work folder
case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*)
        echo "run.sh: $work lies inside FLOW_HOME" >&2; exit 2 ;;
    "$root"/build/*) ;;
    "$root"/*)
        echo "run.sh: $work lies in a tracked folder of the repository" >&2; exit 2 ;;
esac
mkdir -p "$work"
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results

# Routing tracks on the cells' grid
cat > "$work/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
TCL
cat > "$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# Yosys and KLayout keep state under HOME, which may be empty or unset, so
# they get a folder of their own. Yosys's abc hangs under a long TMPDIR.
export HOME="$work/home"
export TMPDIR=/tmp
mkdir -p "$HOME"

cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    OR_SEED=7
