#!/usr/bin/env bash
# controller bench around the model and reset tests on the rtl and the kit-mapped netlist
set -euo pipefail

for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

out=build/logic
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
rm -rf "$out"
mkdir -p "$out"

# one "name = integer" line, exactly once, or the run fails
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
    echo "$log: no single '$name = N' line" >&2
    exit 1
  fi
  printf '%s\n' "${lines##* = }"
}

# sequence and charge
iverilog -g2012 -o "$out/ctrl_tb.vvp" rtl/enndz_ctrl.sv model/enndz_pfdcp.sv rtl/tb/enndz_ctrl_tb.sv
vvp -n "$out/ctrl_tb.vvp" > "$out/ctrl_tb.log"
grep FAIL "$out/ctrl_tb.log" >&2 || true
checks=$(figure checks "$out/ctrl_tb.log")
failures=$(figure failures "$out/ctrl_tb.log")

# reset on the rtl
iverilog -g2012 -o "$out/reset_rtl.vvp" rtl/enndz_ctrl.sv rtl/tb/enndz_ctrl_reset_tb.sv
vvp -n "$out/reset_rtl.vvp" > "$out/reset_rtl.log"
rtl_unknowns=$(figure reset_unknowns "$out/reset_rtl.log")
rtl_samples=$(figure samples "$out/reset_rtl.log")

# reset on the netlist mapped to the kit's cells; Icarus refuses the cells' ifnone paths, so a copy
# without them is simulated
yosys -q -l "$out/synth.log" -p "read_slang rtl/enndz_ctrl.sv; synth -top enndz_ctrl; dfflibmap -liberty $liberty; \
  abc -liberty $liberty; opt_clean; write_verilog -noattr $out/enndz_ctrl_gates.v"
sed '/ifnone/d' "$cells/verilog/sg13g2_stdcell.v" > "$out/sg13g2_stdcell.v"
iverilog -g2012 -gspecify -o "$out/reset_gates.vvp" "$out/enndz_ctrl_gates.v" "$out/sg13g2_stdcell.v" \
  "$cells/verilog/sg13g2_udp.v" rtl/tb/enndz_ctrl_reset_tb.sv 2> "$out/reset_gates.warnings"
vvp -n "$out/reset_gates.vvp" > "$out/reset_gates.log"
gate_unknowns=$(figure reset_unknowns "$out/reset_gates.log")
gate_samples=$(figure samples "$out/reset_gates.log")
grep UNKNOWN "$out/reset_rtl.log" "$out/reset_gates.log" >&2 || true

echo "checks = $checks"
echo "failures = $failures"
echo "reset_samples = $((rtl_samples + gate_samples))"
echo "reset_unknowns_rtl = $rtl_unknowns"
echo "reset_unknowns_gates = $gate_unknowns"
echo "reset_unknowns = $((rtl_unknowns + gate_unknowns))"
