#!/usr/bin/env bash
# Runs behind the datasheet plots (make plots): the model bench at tt, ss_cold and ff_hot for the
# model's nominal parameters, and a whole-circuit wake run at tt. A run whose output is already in
# the folder is found and kept (remove the folder to run it again). The wake run (about 15 CPU-minutes)
# goes beside the three model benches (about 3.5 CPU-minutes each, one after the other), so at most
# two cores are busy.
set -uo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/plots}
mkdir -p "$out"

params() { find "$out/model_$1/spec/model" -name model_params.txt 2>/dev/null | head -1; }
wake_codes() { find "$out/wake/spec/wake" -name codes.txt 2>/dev/null | head -1; }

# run NAME COMMAND...: the command under GNU time, its output in NAME.log, its status kept
run() {
    local name=$1
    shift
    echo "plots_runs: $name: $*"
    /usr/bin/time -v -o "$out/$name.time" "$@" > "$out/$name.log" 2>&1
    local status=$?
    echo "plots_runs: $name ended with status $status ($(grep -o 'User time.*' "$out/$name.time"))"
}

wake_pid=
if [ -n "$(wake_codes)" ]; then
    echo "plots_runs: wake run found: $(wake_codes)"
else
    run wake signoff sim signoff/volcas.toml wake --corner tt --samples 0 -j 1 --at vdiff=0.3 \
        --out "$out/wake" &
    wake_pid=$!
fi

for corner in tt ss_cold ff_hot; do
    if [ -n "$(params $corner)" ]; then
        echo "plots_runs: model parameters at $corner found: $(params $corner)"
    else
        run model_$corner signoff sim signoff/volcas.toml model --corner $corner --samples 0 -j 1 \
            --out "$out/model_$corner"
    fi
done
[ -z "$wake_pid" ] || wait "$wake_pid"

failed=0
for corner in tt ss_cold ff_hot; do
    if [ -z "$(params $corner)" ]; then
        echo "plots_runs: the model bench at $corner wrote no model_params.txt, see $out/model_$corner.log" >&2
        failed=1
    fi
done
if [ -z "$(wake_codes)" ]; then
    echo "plots_runs: the wake run wrote no codes.txt, see $out/wake.log" >&2
    failed=1
fi
exit $failed
