#!/usr/bin/env bash
# usage: mixer_sweep.sh PYTHON SIZINGS OUT
set -u
python=$1 sizings=$2 out=$(realpath -m "$3")
root=$(pwd)
rm -rf "$out" && mkdir -p "$out"
index=0
while read -r width fingers cbb cin; do
    case "$width" in ''|'#'*) continue ;; esac
    index=$((index + 1))
    run="$out/$index"
    rm -rf "$run" && mkdir -p "$run"
    PYTHONPATH="$root" "$python" -m jerboa.design resize tests/cases/first_sizing.toml "$run/design.toml" \
        switch_width="$width" switch_fingers="$fingers" cbb="$cbb" cin="$cin" || exit 1
    cp -r signoff "$run/"
    (
        PYTHONPATH="$root" "$python" -m jerboa.build --design "$run/design.toml" --out "$run/build" > "$run/build.log" 2>&1 \
            && cd "$run" && signoff run signoff/jerboa_rx.toml --only drc,lvs,pex > run.log 2>&1
        verdict=$(grep -E '^(PASS|FAIL|ERROR) ' "$run/run.log" 2>/dev/null | awk '{print $2, $1}' | sort | tr '\n' ' ')
        echo "sizing $index: W $width um in $fingers fingers, Cbb $cbb pF, Cin $cin pF: ${verdict:-no verdict, see $run}" \
            | tee "$run/verdict"
    ) &
    # two runs at a time, each DRC already uses two processes
    (( index % 2 == 0 )) && wait
done < "$sizings"
wait
[ "$index" -gt 0 ] || { echo "no sizings in $sizings"; exit 1; }
passed=$(grep -l '^.*: drc PASS lvs PASS pex PASS $' "$out"/*/verdict 2>/dev/null | wc -l)
echo "sweep: $passed of $index sizings clean in DRC, LVS and extraction"
[ "$passed" -eq "$index" ]
