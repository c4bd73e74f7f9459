#!/usr/bin/env bash
set -u -o pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
WORK="${SIGNOFF_DIR:-$(mktemp -d -t logic.XXXXXX)}"
mkdir -p "$WORK"
cd "$WORK" || exit 1

die() { echo "logic: $*" >&2; exit 1; }

for tool in iverilog vvp verilator yosys python3; do
    command -v "$tool" >/dev/null 2>&1 || die "missing tool: $tool"
done

# Icarus 13 and Verilator 5.046 are the tools this bench was run with; Icarus 12 cannot build
# the bench, so PATH must find the newer ones first.
echo "tools: $(iverilog -V 2>&1 | head -1) | $(verilator --version)"

python3 -c "import cocotb, cocotb_tools.runner" 2>/dev/null || die "cocotb is not installed"
echo "cocotb $(python3 -c 'import cocotb; print(cocotb.__version__)')"

RTL=("$ROOT/rtl/mash111.sv" "$ROOT/rtl/residue.sv")
LOGIC=("${RTL[@]}")
for m in regs seq race band_search lock_det tri_gen lms sabspread_logic; do
    LOGIC+=("$ROOT/rtl/$m.sv")
done
TB="$ROOT/tb/tb_mash.sv"
for f in "${LOGIC[@]}" "$ROOT/rtl/frac_top.sv" "$TB" "$ROOT/tb/check_mash.py" "$ROOT/model/mash.py" \
         "$ROOT/tb/tb_reset.sv" "$ROOT/tb/run_logic.py"; do
    [ -f "$f" ] || die "missing file: $f"
done

failures=0
listed=0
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
if ! verilator --lint-only -Wall --top-module sabspread_logic "${LOGIC[@]}" > lint_logic.log 2>&1; then
    echo "lint of sabspread_logic failed:"; sed -n 1,20p lint_logic.log
    failures=$((failures + 1))
fi
if ! TMPDIR=/tmp yosys -q -p "read_slang ${LOGIC[*]}; hierarchy -top sabspread_logic; \
        synth -top sabspread_logic" > yosys.log 2>&1; then
    echo "Yosys could not synthesise sabspread_logic:"; tail -20 yosys.log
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

# ---- 5. reset bench (Icarus) ------------------------------------------------------------------
mkdir -p reset
iverilog -g2012 -Wall -s tb_reset -o reset/tb.vvp "${LOGIC[@]}" "$ROOT/tb/tb_reset.sv" \
    > reset/build.log 2>&1 || die "Icarus build of the reset bench failed; see $WORK/reset/build.log"
(cd reset && vvp -n tb.vvp > run.log 2>&1) || die "reset bench crashed; see $WORK/reset/run.log"
n=$(bench_failures reset/run.log "reset bench") || exit 1
grep '^reset bench' reset/run.log | sed 's/^/    /'
failures=$((failures + n))

# ---- 6. cocotb benches around the plant -------------------------------------------------------
for sim in icarus verilator; do
    python3 "$ROOT/tb/run_logic.py" "$sim" "cocotb_$sim" > "cocotb_$sim.log" 2>&1 \
        || { tail -30 "cocotb_$sim.log"; die "cocotb bench in $sim could not run; see $WORK/cocotb_$sim.log"; }
    n=$(sed -n 's/^cocotb_failures = \([0-9][0-9]*\)$/\1/p' "cocotb_$sim.log" | tail -1)
    [ -n "$n" ] || die "cocotb bench in $sim printed no total"
    m=$(sed -n 's/^cocotb_listed_misses = \([0-9][0-9]*\)$/\1/p' "cocotb_$sim.log" | tail -1)
    [ -n "$m" ] || die "cocotb bench in $sim printed no count of listed misses"
    echo "cocotb $sim: failed checks $n, listed misses $m (tb/listed_misses.txt)"
    grep -E '^(CHECK .* FAIL|CASE )' "cocotb_$sim.log" | sed 's/^/    /'
    failures=$((failures + n))
    listed=$((listed + m))
done

echo "work folder: $WORK"
echo "failures = $failures"
echo "listed_misses = $listed"
echo "mash_mismatches = $mm"
exit 0
