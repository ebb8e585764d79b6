#!/usr/bin/env bash
# usage: crossing.sh PYTHON BENCH CORNER VDD
# Runs a bench once more at one of the specification's corners with the supply lowered to VDD, a
# crossing that the locked corners do not hold. It takes the deck that signoff sim wrote for the
# corner, so run the bench's corners first; the figures go to build/BENCH/CORNER_VDD.txt.
set -u
python=$1 bench=$2 corner=$3 vdd=$4
source="build/signoff/${bench}_$corner/spec/$bench/$corner"
[ -f "$source/run.sp" ] || { echo "no deck in $source; run the $bench bench's corners first"; exit 1; }
[ "$(grep -c '^\.param vdd=' "$source/run.sp")" -gt 0 ] || { echo "$source/run.sp sets no vdd"; exit 1; }
run="build/crossing/${bench}_${corner}_$vdd"
rm -rf "$run"; mkdir -p "$run"
cp "$source/cells.spice" "$run/"
sed "s/^\.param vdd=.*/.param vdd=$vdd/" "$source/run.sp" > "$run/run.sp"
# the kit's ngspice mode, as signoff sim and jerboa.spice run it, with one thread
init=$(PYTHONPATH=. "$python" -c 'from jerboa.spice import INIT; print("\n".join(INIT))')
[ -n "$init" ] || { echo "no ngspice settings from jerboa.spice"; exit 1; }
( cd "$run" && printf '%s\n' "$init" > .spiceinit && ngspice -b run.sp > run.log 2>&1 ) || { echo "ngspice failed in $run"; exit 1; }
out="build/$bench/${corner}_$vdd.txt"
if PYTHONPATH=. "$python" -m jerboa.benches "$bench" "$run" --vdd "$vdd" > "$run/post.log" 2>&1; then
    sed "s/^/$bench./" "$run/post.log" > "$out"; cat "$out"
else
    rm -f "$out"; echo "$bench at $corner, $vdd V fails:"; cat "$run/post.log"; exit 1
fi
