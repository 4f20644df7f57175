#!/usr/bin/env bash
# OpenROAD flow of the calibration logic
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-$(nproc)}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
export TMPDIR=/tmp

for tool in make yosys openroad klayout iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# start from an empty work folder, because the flow does not track its configuration
mkdir -p "$work"
rm -rf "$work"/{results,logs,objects,reports}
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" GAZFLASH_ROOT="$root"
      WORK_HOME="$work" NUM_CORES="$cores")
results=$work/results/sky130hd/gazflash_cal/base
reports=$work/reports/sky130hd/gazflash_cal/base
start=$(date +%s)

# run a step, keep its log and show the tail when it fails
step() {
  local name=$1
  shift
  echo "flow: $name"
  if ! "$@" > "$work/$name.log" 2>&1; then
    tail -n 30 "$work/$name.log" >&2
    echo "flow: $name failed, see $work/$name.log" >&2
    exit 1
  fi
}

step finish "${orfs[@]}" finish
step drc "${orfs[@]}" drc
echo "flow: RTL to routed design and DRC in $(( $(date +%s) - start )) s on $cores cores"

# Simulate the routed netlist into idle, then dump its activity with BUSY low. D held at 0
# flips every comparator at -5, which keeps the search short.
cat > "$work/idle_tb.sv" <<'EOF'
`timescale 1ns/1ps
module idle_tb;
  logic clk = 1'b0, rst_n = 1'b0, range_in = 1'b0;
  logic [14:0] d = '0;
  wire [164:0] selp, selpb, seln, selnb;
  wire [14:0] calsel, calselb;
  wire cal_en, cal_track, cal_fire, range_sync, busy, cal_err;
  always #2.5 clk = ~clk;
  gazflash_cal dut (.*);
  initial begin
    #22 rst_n = 1'b1;
    repeat (20000) @(negedge clk) if (busy === 1'b0) break;
    if (busy !== 1'b0) begin
      $display("idle: BUSY still high after 20000 cycles");
      $fatal(1);
    end
    repeat (20) @(negedge clk);
    $dumpfile("idle.vcd");
    $dumpvars(0, dut);
    repeat (1000) @(negedge clk);
    $display("idle: 1000 cycles dumped with BUSY %b and cal_en %b", busy, cal_en);
    $finish;
  end
endmodule
EOF
step idle_compile iverilog -g2012 -s idle_tb -DFUNCTIONAL -DUNIT_DELAY= -o "$work/idle_tb.vvp" \
  "$work/idle_tb.sv" "$results/6_final.v" "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v"
(cd "$work" && step idle_sim vvp -n idle_tb.vvp)
grep -q "^idle: 1000 cycles dumped with BUSY 0 and cal_en 0" "$work/idle_sim.log" \
  || { echo "flow: the routed netlist did not reach idle" >&2; exit 1; }

# figures from the routed design, at slow and fast for timing and at typical for power
cat > "$work/figures.tcl" <<EOF
define_corners slow fast typical
read_liberty -corner slow $cells/lib/sky130_fd_sc_hd__ss_n40C_1v76.lib
read_liberty -corner fast $cells/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

proc figure {name value} { puts [format "%s = %.4f" \$name \$value] }

set setup [expr {min([sta::worst_slack -max -corner slow], [sta::worst_slack -max -corner fast])}]
set hold [expr {min([sta::worst_slack -min -corner slow], [sta::worst_slack -min -corner fast])}]
foreach corner {slow fast} {
  puts "\$corner: setup [format %.3f [sta::worst_slack -max -corner \$corner]] ns, hold [format %.3f [sta::worst_slack -min -corner \$corner]] ns"
}

# clock to output from the falling edge at the slow corner
proc arrival {port delay} {
  sta::redirect_string_begin
  report_checks -to [get_ports \$port] -path_delay \$delay -corner slow -digits 3
  set text [sta::redirect_string_end]
  if {![regexp {([-0-9.]+)\s+data arrival time} \$text -> time]} { error "no arrival at \$port" }
  return [expr {\$time - 2.5}]
}
foreach port {cal_en cal_track cal_fire calsel[0] selp[0] selp[60]} {
  puts [format "clock to %s at slow: min %.3f ns, max %.3f ns" \$port [arrival \$port min] [arrival \$port max]]
}

read_vcd -scope idle_tb/dut $work/idle.vcd
sta::redirect_string_begin
report_power -corner typical -digits 6
set power [sta::redirect_string_end]
puts \$power
if {![regexp {Total\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)} \$power -> internal switching leakage total]} {
  error "no total in report_power"
}

set cells 0
foreach cell [get_cells *] {
  if {![regexp {fill|tap|decap} [get_property \$cell ref_name]]} { incr cells }
}
set area [rsz::design_area]
puts "cells = \$cells"
figure area_um2 [expr {\$area * 1e12}]
figure setup_slack_ns \$setup
figure hold_slack_ns \$hold
figure idle_power_mw [expr {\$total * 1e3}]
EOF
step figures openroad -no_init -exit "$work/figures.tcl"
grep -E '^(slow|fast):|^clock to|^cells' "$work/figures.log"

# routing, antenna and KLayout DRC violations
route=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[ -f "$reports/5_route_drc.rpt" ] || { echo "flow: no routing DRC report" >&2; exit 1; }
antenna=$(cat "$work"/logs/sky130hd/gazflash_cal/base/{5,6}_*.log | grep -oP 'Found \K[0-9]+(?= net violations)' | tail -n 1 || true)
klayout_drc=$(cat "$reports/6_drc_count.rpt" 2>/dev/null || true)
for value in "$route" "$antenna" "$klayout_drc"; do
  [[ $value =~ ^[0-9]+$ ]] || { echo "flow: a violation count could not be read" >&2; exit 1; }
done
echo "flow: $route routing, $antenna antenna and $klayout_drc KLayout DRC violations"

echo "violations = $(( route + antenna + klayout_drc ))"
for name in setup_slack_ns hold_slack_ns idle_power_mw area_um2; do
  line=$(grep -E "^$name = [-0-9.]+$" "$work/figures.log") || { echo "flow: no $name" >&2; exit 1; }
  echo "$line"
done
echo "flow: done in $(( $(date +%s) - start )) s"
