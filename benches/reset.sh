#!/bin/sh
set -eu

netlist=${1:-}
if [ -z "$netlist" ] || [ ! -f "$netlist" ]; then
    echo "reset: no netlist '$netlist' (usage: benches/reset.sh NETLIST)" >&2
    exit 1
fi
cells=${PDK_ROOT:?reset: PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || { echo "reset: no cell models at $file" >&2; exit 1; }
done
work=${SIGNOFF_DIR:-build/reset}
mkdir -p "$work"

# compile
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/reset.vvp" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist" benches/reset_tb.sv \
    > "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; echo "reset: compilation failed" >&2; exit 1; }

# simulate
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || { cat "$work/reset.log" >&2; echo "reset: simulation failed" >&2; exit 1; }
grep -v '^unknown_outputs = ' "$work/reset.log" | grep -v 'finish called' || true
line=$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset.log" | tail -n 1)
[ -n "$line" ] || { echo "reset: no unknown_outputs line in $work/reset.log" >&2; exit 1; }
echo "$line"
