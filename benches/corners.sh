#!/usr/bin/env bash
# usage: corners.sh PYTHON BENCH FIGURE
# Runs a bench on the schematics at every corner of the specification, in parallel with one
# ngspice thread each, and collects each corner's figures and CPU time in build/BENCH/CORNER.txt.
# signoff sim exits 1 while a row that the bench feeds is missed or not measured, so a corner
# stands on the figure FIGURE that its post printed, not on that status.
set -u
python=$1 bench=$2 figure=$3
corners=$(PYTHONPATH=. "$python" -c 'from jerboa.devices import corners; print(*(corner.name for corner in corners()))')
[ -n "$corners" ] || { echo "no corners in the specification"; exit 1; }
mkdir -p "build/$bench"
jobs=()
for corner in $corners; do
    rm -f "build/$bench/$corner.txt"
    signoff sim signoff/jerboa_rx.toml "$bench" --schematic --corner "$corner" -j 1 --out "build/signoff/${bench}_$corner" \
        > "build/$bench/$corner.log" 2>&1 &
    jobs+=($!)
done
failed=""
index=0
for corner in $corners; do
    run="build/signoff/${bench}_$corner/spec/$bench/$corner"
    wait "${jobs[$index]}"; status=$?
    index=$((index + 1))
    if [ "$status" -le 1 ] && grep -q "^$figure = " "$run/post.log" 2>/dev/null; then
        { sed "s/^/$bench./" "$run/post.log"
          sed -n "s/^Total analysis time (seconds) = */$bench.cpu_s = /p" "$run/run.log"; } > "build/$bench/$corner.txt"
        echo "$corner"; cat "build/$bench/$corner.txt"
    else
        failed="$failed $corner"
        echo "$corner failed (signoff sim exited with $status):"; tail -n 3 "build/$bench/$corner.log"
    fi
done
[ -z "$failed" ] || { echo "the $bench bench failed at$failed; see build/$bench/CORNER.log"; exit 1; }
