#!/usr/bin/env bash
# ----------------------------------------------------------------------
# logic_reset.sh   reset test of stepfir_ctrl in Icarus
# ----------------------------------------------------------------------

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
if [[ -z $run ]]; then
    echo "logic_reset.sh: give a run folder or set SIGNOFF_DIR" >&2
    exit 2
fi
mkdir -p "$run" || exit 1
log=$run/logic_reset.log

for tool in iverilog vvp; do
    if ! command -v $tool >/dev/null; then
        echo "logic_reset.sh: $tool not found" >&2
        exit 1
    fi
done

# ----------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------
iverilog -g2012 -o "$run/logic_reset.vvp" -s logic_reset \
    "$root/benches/logic_reset.sv" "$root/rtl/stepfir_ctrl.sv" || exit 1

vvp -n "$run/logic_reset.vvp" > "$log" 2>&1
status=$?
cat "$log"
if (( status != 0 )); then
    echo "logic_reset.sh: vvp exited with $status" >&2
    exit 1
fi

# ----------------------------------------------------------------------
# Figures, each exactly once
# ----------------------------------------------------------------------
for figure in unknown_outputs reset_value_errors; do
    count=$(grep -cE "^$figure = [0-9]+\$" "$log")
    if (( count != 1 )); then
        echo "logic_reset.sh: $count lines of $figure in $log" >&2
        exit 1
    fi
done
