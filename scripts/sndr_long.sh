#!/usr/bin/env bash
# ----------------------------------------------------------------------
# sndr_long.sh   one long SNDR run, appended to its record
# ----------------------------------------------------------------------

set -u -o pipefail

if [ $# -lt 5 ] || [ $# -gt 6 ]; then
  echo "usage: scripts/sndr_long.sh CORNER SIGNS LABEL OUT RECORD [TRIAL_COUNT]" >&2
  exit 2
fi
corner=$1 signs=$2 label=$3 out=$4 record=$5 trial=${6:-}
if ! [[ $signs =~ ^[01]{3}$ ]]; then
  echo "sndr_long: sign set '$signs' is not three digits of 0 and 1" >&2
  exit 2
fi

# ----------------------------------------------------------------------
# Run, with the sign pins as corner parameters
# ----------------------------------------------------------------------
folder=$out/${corner}_$signs
block=$(mktemp)
conditions=(--at "s0=${signs:0:1}" --at "s1=${signs:1:1}" --at "s2=${signs:2:1}")
heading="# make sndr_long, $(date -u +%F), $label, $corner, sign pins $signs"
if [ -n "$trial" ]; then
  conditions+=(--at "trial_count=$trial")
  heading="$heading, trial of $trial samples"
fi

{
  echo "$heading"
  /usr/bin/time -f "CPU time of $corner $signs: %U s user, %S s system, wall %e s" \
    signoff sim signoff/stepfir.toml sndr_long --corner "$corner" "${conditions[@]}" --out "$folder" 2>&1
  status=$?
  # signoff sim cuts its summary line short, so the bench's own figures follow
  for log in "$folder"/spec/sndr_long/*/command.log; do
    [ -f "$log" ] && grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+$|^sndr_long: ' "$log" | paste -sd' ' -
  done
  echo "exit status $status"
  echo
} > "$block" 2>&1

# ----------------------------------------------------------------------
# Record, one block at a time
# ----------------------------------------------------------------------
( flock 9; cat "$block" >> "$record" ) 9>>"$record"
cat "$block"
rm -f "$block"
exit "$status"
