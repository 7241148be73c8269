#!/usr/bin/env bash
# Calibration logic bench: every case file, then the reset test
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/cal
mkdir -p "$out"
command -v iverilog >/dev/null || { echo "run_cal: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "run_cal: vvp not found" >&2; exit 1; }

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
  iverilog -g2012 -o "$out/$name.vvp" -s cal_tb \
    -Pcal_tb.LAG="$lag" -Pcal_tb.SIGN="$sign" -Pcal_tb.EXPECT="$expect" -Pcal_tb.D_DIV="$divide" \
    rtl/hemdsm_cal.sv tb/cal_tb.sv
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
iverilog -g2012 -o "$out/reset.vvp" -s reset_tb rtl/hemdsm_cal.sv tb/reset_tb.sv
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
