#!/bin/sh
set -eu

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# compile
iverilog -g2012 -o "$work/lockctl_tb.vvp" benches/lockctl_tb.sv benches/channel.sv rtl/lockctl.sv \
    > "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; echo "logic: compilation failed" >&2; exit 1; }

# simulate
vvp -n "$work/lockctl_tb.vvp" > "$work/logic.log" 2>&1 || { cat "$work/logic.log" >&2; echo "logic: simulation failed" >&2; exit 1; }
grep -v '^failures = ' "$work/logic.log" | grep -v 'finish called' || true
line=$(grep -E '^failures = [0-9]+$' "$work/logic.log" | tail -n 1)
[ -n "$line" ] || { echo "logic: no failures line in $work/logic.log" >&2; exit 1; }
echo "$line"
