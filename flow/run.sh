#!/usr/bin/env bash
set -u -o pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
if [ -n "${SIGNOFF_DIR:-}" ]; then
    WORK="$SIGNOFF_DIR/flow"
else
    WORK="${1:-$ROOT/build/flow}"
fi

die() { echo "flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in yosys openroad klayout python3; do
    command -v "$tool" >/dev/null 2>&1 || die "missing tool: $tool"
done

# Every run starts from nothing, so no figure can come from an older run.
rm -rf "$WORK"
mkdir -p "$WORK"
export TMPDIR=/tmp
# OpenROAD's threads. Detailed routing and pin access take them all and make up about half of
# the wall time; the other steps take one to three. The planted flow fault reruns the flow at the
# end of the whole run, on an otherwise idle machine, so by default every core up to 8 is used.
# Set FLOW_CORES to use fewer. (nproc alone would follow OMP_NUM_THREADS, which the sign-off tool
# sets to 1 for a command bench.)
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc 2>/dev/null || echo 4)
[ "$cores" -gt 8 ] && cores=8
export NUM_CORES="${FLOW_CORES:-$cores}"

# A make above this script (make test runs with -j and -k) passes its flags down through the
# environment, and the flow's own make then loses the floorplan's side-effect files.
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" "$@"
}

# FLOW
begin=$(date -u +%s)
orfs finish > "$WORK/flow.log" 2>&1 \
    || { tail -30 "$WORK/flow.log"; die "the flow stopped; see $WORK/flow.log"; }
echo "flow: $(( $(date -u +%s) - begin )) s on $NUM_CORES threads in $WORK"

# FIGURES
python3 "$ROOT/benches/flow_report.py" "$WORK"
