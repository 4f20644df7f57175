#!/usr/bin/env bash
# Calibration logic benches in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
model=${LOGIC_MODEL:-$root/model/gazflash_analog_model.sv}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: $tool is not installed" >&2; exit 1; }
done
for file in "$model" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -f "$file" ] || { echo "logic: $file is missing" >&2; exit 1; }
done

# Compile with the kit's functional cell models. UNIT_DELAY is defined empty so that the
# clock gate adds no delay to the gated clock.
compile() {
  local top=$1
  shift
  echo "logic: compiling $top"
  iverilog -g2012 -s "$top" -DFUNCTIONAL -DUNIT_DELAY= -I"$root/rtl" -o "$work/$top.vvp" \
    "$@" "$root/rtl/gazflash_cal.sv" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    2> >(grep -v 'macro UNIT_DELAY' >&2)
}

# run a bench and keep its log; a crash or a missing figure fails
run() {
  local top=$1 figure=$2
  echo "logic: running $top"
  vvp -n "$work/$top.vvp" | tee "$work/$top.log"
  if ! grep -Eq "^$figure = [0-9]+$" "$work/$top.log"; then
    echo "logic: $top printed no $figure" >&2
    exit 1
  fi
}

compile logic_tb "$root/benches/logic_tb.sv" "$model"
compile logic_reset_tb "$root/benches/logic_reset_tb.sv"
run logic_tb failures
run logic_reset_tb unknown_outputs
