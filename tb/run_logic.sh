#!/bin/sh
# Controller bench and reset test in Icarus
set -eu
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

for top in flocdc_ctrl_tb flocdc_ctrl_reset_tb; do
    iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" rtl/flocdc_ctrl.sv "tb/$top.sv"
    result=0
    vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1 || result=$?
    cat "$out/$top.log"
    if [ "$result" -ne 0 ]; then
        echo "run_logic: vvp $top exited with $result" >&2
        exit 1
    fi
done

# A figure line that is missing means the bench stopped early.
status=0
for figure in "flocdc_ctrl_tb failures" "flocdc_ctrl_reset_tb unknown_outputs"; do
    set -- $figure
    if ! grep -Eq "^$2 = [0-9]+\$" "$out/$1.log"; then
        echo "run_logic: $1 printed no $2 line" >&2
        status=1
    fi
done
exit $status
