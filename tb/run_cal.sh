#!/usr/bin/env bash
# Calibration logic bench: every case file, then the reset test
set -euo pipefail
cd "$(dirname "$0")/.."

# with --gates, each case runs on a Yosys netlist of the RTL instead
gates=0
[ "${1:-}" = --gates ] && gates=1

out=build/cal
mkdir -p "$out"
command -v iverilog >/dev/null || { echo "run_cal: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "run_cal: vvp not found" >&2; exit 1; }
[ $gates = 0 ] || command -v yosys >/dev/null || { echo "run_cal: yosys not found" >&2; exit 1; }

# synthesise the RTL with one set of module parameters
netlist() {
  yosys -q -l "$out/$1.yosys.log" -p "read_slang -G LAG=$2 -G SIGN=$3 -G EXPECT=$4 -G D_DIV=$5 \
    rtl/hemdsm_cal.sv; synth -flatten -top hemdsm_cal; opt_clean; write_verilog -noattr $out/$1.v" \
    > /dev/null
}

# read one figure from a log, failing if it is missing or not a count
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
  if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
    echo "run_cal: no single '$1' in $2" >&2
    exit 1
  fi
  echo "$value"
}

shopt -s nullglob
cases=(tests/cases/cal_*.txt)
[ ${#cases[@]} -gt 0 ] || { echo "run_cal: no case files in tests/cases" >&2; exit 1; }

mismatches=0
checked=0
for case in "${cases[@]}"; do
  name=$(basename "$case" .txt)

  # compile with the module parameters that the case was made for
  read -r word len hold lag sign expect divide cycles < <(sed -n 2p "$case")
  [ "$word" = parameters ] || { echo "run_cal: $case has no parameter line" >&2; exit 1; }
  echo "run_cal: $name, lag $lag, sign $sign, expect $expect, d_div $divide"
  design=rtl/hemdsm_cal.sv
  define=()
  if [ $gates = 1 ]; then
    netlist "$name.gates" "$lag" "$sign" "$expect" "$divide"
    design="$out/$name.gates.v"
    define=(-DGATES)
  fi
  iverilog -g2012 "${define[@]}" -o "$out/$name.vvp" -s cal_tb \
    -Pcal_tb.LAG="$lag" -Pcal_tb.SIGN="$sign" -Pcal_tb.EXPECT="$expect" -Pcal_tb.D_DIV="$divide" \
    "$design" tb/cal_tb.sv
  # the figures of one case stay in its log, so that each figure is printed once
  if ! vvp -n "$out/$name.vvp" +case="$case" > "$out/$name.log" 2>&1; then
    cat "$out/$name.log" >&2
    echo "run_cal: $name failed" >&2
    exit 1
  fi
  grep "^misses" "$out/$name.log"

  # every line must have been compared, five outputs a cycle
  count=$(figure checked "$out/$name.log")
  if [ "$count" != $((5 * cycles)) ]; then
    echo "run_cal: $name checked $count outputs of $((5 * cycles))" >&2
    exit 1
  fi
  misses=$(figure mismatches "$out/$name.log")
  echo "run_cal: $name, $misses mismatches in $count outputs"
  mismatches=$((mismatches + misses))
  checked=$((checked + count))
done

# reset test
echo "run_cal: reset test"
design=rtl/hemdsm_cal.sv
if [ $gates = 1 ]; then
  netlist reset.gates 2 -1 1314920 960
  design="$out/reset.gates.v"
fi
iverilog -g2012 -o "$out/reset.vvp" -s reset_tb "$design" tb/reset_tb.sv
if ! vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1; then
  cat "$out/reset.log" >&2
  echo "run_cal: reset test failed" >&2
  exit 1
fi
grep -v " = " "$out/reset.log" | grep -v "finish called"
unknown=$(figure reset_unknown "$out/reset.log")

echo "mismatches = $mismatches"
echo "checked = $checked"
echo "reset_unknown = $unknown"
