#!/bin/bash
# every flip-flop and latch of the R file, one cell a library, then its unseen points; outside CI, several hours
# usage: scripts/sequential_kit.sh BUILD WORKERS CELL...
set -u
build=$1
workers=$2
shift 2
python=${PYTHON:-.venv/bin/python}
mkdir -p "$build/lib" "$build/log" "$build/unseen"
for cell in "$@"; do
  start=$(date +%s)
  $python -m acsent.clocked --workers "$workers" --flavour R --build "$build" --out "$build/lib/$cell.lib" "$cell" \
    > "$build/log/$cell.lib.log" 2>&1
  made=$?
  unseen=-
  if [ $made = 0 ]; then
    $python -m acsent.clocked --workers "$workers" --flavour R --build "$build" --out "$build/lib/$cell.lib" \
      --unseen "$build/unseen/$cell.md" "$cell" > "$build/log/$cell.unseen.log" 2>&1
    unseen=$?
  fi
  echo "$cell lib=$made unseen=$unseen seconds=$(( $(date +%s) - start )) commit=$(git describe --always --dirty)" \
    >> "$build/summary.txt"
done
