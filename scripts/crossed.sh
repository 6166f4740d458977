#!/usr/bin/env bash
# ----------------------------------------------------------------------
# crossed.sh   crossed-corner runs of every block, recorded
# ----------------------------------------------------------------------

set -u -o pipefail

out=${1:-build/crossed}
record=doc/records/crossed.txt
chain=signoff/crossed/chain.toml
retime=signoff/crossed/retime_ff.toml
process=ss_cold_high,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ss_hot_rc_low,ff_cold_rc_high
split=ff_hot_core_low,ff_hot_core_high,ss_cold_core_low,ss_cold_core_high

# ----------------------------------------------------------------------
# One bench at a list of corners, four runs at a time
# ----------------------------------------------------------------------
# signoff sim cuts its summary line short, so the figures of every run
# are listed from the run's own log and its post script's log.
sim() {
  local config=$1 bench=$2 corners=$3 status=0
  echo "== $bench at $corners"
  signoff sim "$config" "$bench" -j 4 --corner "$corners" --out "$out/$bench" || status=1
  for run in "$out/$bench"/spec/"$bench"/*/; do
    echo "-- $bench $(basename "$run")"
    cat "$run"run.log "$run"post.log 2>/dev/null | grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+$' | paste -sd' ' -
  done
  python3 scripts/cputime.py "$out/$bench"
  return $status
}

runs() {
  local status=0
  echo "# make crossed, $(date -u +%F), schematics with the drawn blocks extracted"
  sim $chain  clock        $process || status=1
  sim $chain  line         $process || status=1
  sim $retime retime       $process || status=1
  sim $retime hold         $process,ff_hot || status=1
  sim $chain  combine      $process || status=1
  sim $chain  fs4          $split   || status=1
  sim $chain  prbs         $split   || status=1
  sim $chain  idle         ff_hot   || status=1
  return $status
}

runs 2>&1 | tee $record
