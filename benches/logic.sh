#!/usr/bin/env bash
# logic: sign-off command bench of the fractional path's logic (no corners).
#
# In $SIGNOFF_DIR (or a temporary folder when run outside signoff) it
#   1. lints rtl/ with Verilator -Wall (a warning is one failed check),
#   2. runs the Python model's self-test (model/mash.py; a failure is one failed check),
#   3. builds and runs tb/tb_mash.sv in Icarus (iverilog -g2012 / vvp) and in Verilator
#      (--binary --timing), each with residue DIV_LAT = 1 and 2, adding up the bench's own
#      self-checks ("FAILURES n"),
#   4. compares every trace word by word with the Python MASH (tb/check_mash.py).
# Prints `failures = N` (failed checks, both simulators together) and `mash_mismatches = N`
# (trace words where the RTL differs from the Python MASH). Exits non-zero, without figures,
# when a tool is missing or a build, a simulation or the comparison crashes or prints no result.
set -u -o pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
WORK="${SIGNOFF_DIR:-$(mktemp -d /tmp/logic.XXXXXX)}"
mkdir -p "$WORK"
cd "$WORK" || exit 1

die() { echo "logic: $*" >&2; exit 1; }

for tool in iverilog vvp verilator python3; do
    command -v "$tool" >/dev/null 2>&1 || die "missing tool: $tool"
done

# Icarus 13 and Verilator 5.046 are the tools this bench was run with (both on PATH in
# /usr/local/bin here; /usr/bin holds older ones, Icarus 12 cannot build the bench).
echo "tools: $(iverilog -V 2>&1 | head -1) | $(verilator --version)"

RTL=("$ROOT/rtl/mash111.sv" "$ROOT/rtl/residue.sv")
TB="$ROOT/tb/tb_mash.sv"
for f in "${RTL[@]}" "$ROOT/rtl/frac_top.sv" "$TB" "$ROOT/tb/check_mash.py" "$ROOT/model/mash.py"; do
    [ -f "$f" ] || die "missing file: $f"
done

failures=0
traces=()

# ---- 1. lint -------------------------------------------------------------------------------
for lat in 1 2; do
    if ! verilator --lint-only -Wall -GDIV_LAT="$lat" --top-module frac_top \
            "${RTL[@]}" "$ROOT/rtl/frac_top.sv" > "lint_$lat.log" 2>&1; then
        echo "lint (DIV_LAT=$lat) failed:"; sed -n 1,20p "lint_$lat.log"
        failures=$((failures + 1))
    fi
done
if ! verilator --lint-only --timing -Wall --top-module tb_mash "${RTL[@]}" "$TB" \
        > lint_tb.log 2>&1; then
    echo "lint of the bench failed:"; sed -n 1,20p lint_tb.log
    failures=$((failures + 1))
fi

# ---- 2. model self-test ----------------------------------------------------------------------
if ! python3 "$ROOT/model/mash.py" > model_selftest.log 2>&1; then
    echo "model self-test failed:"; tail -5 model_selftest.log
    failures=$((failures + 1))
fi

# the bench's FAILURES line of a run log; dies when the run printed none
bench_failures() {
    local n
    n=$(sed -n 's/^FAILURES \([0-9][0-9]*\)$/\1/p' "$1" | tail -1)
    [ -n "$n" ] || die "$2 printed no FAILURES line (crash?); see $WORK/$1"
    echo "$n"
}

# ---- 3. Icarus --------------------------------------------------------------------------------
for lat in 1 2; do
    dir="icarus_lat$lat"
    mkdir -p "$dir"
    iverilog -g2012 -Wall -s tb_mash -Ptb_mash.DIV_LAT="$lat" -o "$dir/tb.vvp" \
        "${RTL[@]}" "$TB" > "$dir/build.log" 2>&1 || die "Icarus build failed; see $WORK/$dir/build.log"
    (cd "$dir" && vvp -n tb.vvp > run.log 2>&1) || die "Icarus run crashed; see $WORK/$dir/run.log"
    n=$(bench_failures "$dir/run.log" "Icarus DIV_LAT=$lat") || exit 1
    echo "icarus   DIV_LAT=$lat: bench failures $n"
    grep -E '^(set|checks|  )' "$dir/run.log" | sed 's/^/    /'
    failures=$((failures + n))
    traces+=("$dir/mash_trace.txt")
done

# ---- 3. Verilator -----------------------------------------------------------------------------
for lat in 1 2; do
    dir="verilator_lat$lat"
    mkdir -p "$dir"
    verilator --binary --timing -Wno-fatal --top-module tb_mash -GDIV_LAT="$lat" \
        -Mdir "$dir/obj" -o Vtb_mash "${RTL[@]}" "$TB" > "$dir/build.log" 2>&1 \
        || die "Verilator build failed; see $WORK/$dir/build.log"
    (cd "$dir" && ./obj/Vtb_mash > run.log 2>&1) || die "Verilator run crashed; see $WORK/$dir/run.log"
    n=$(bench_failures "$dir/run.log" "Verilator DIV_LAT=$lat") || exit 1
    echo "verilator DIV_LAT=$lat: bench failures $n"
    failures=$((failures + n))
    traces+=("$dir/mash_trace.txt")
done

# ---- 4. bit-exact comparison with the Python MASH ---------------------------------------------
python3 "$ROOT/tb/check_mash.py" "${traces[@]}" > check_mash.log 2>&1 \
    || { cat check_mash.log; die "check_mash.py failed"; }
sed 's/^/    /' check_mash.log
mm=$(sed -n 's/^mash_mismatches = \([0-9][0-9]*\)$/\1/p' check_mash.log | tail -1)
[ -n "$mm" ] || die "check_mash.py printed no total"

echo "work folder: $WORK"
echo "failures = $failures"
echo "mash_mismatches = $mm"
exit 0
