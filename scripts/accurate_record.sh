#!/usr/bin/env bash
# One transistor spectrum record at tight numerics (trtol 1, reltol 1e-4 in place of xtrtol 2):
# signoff writes the deck of benches/spectrum.toml for a one-code record, and the copy runs the
# record length asked for on one ngspice thread. About 3.5 hours of CPU for 128 codes.
# Usage: scripts/accurate_record.sh CORNER CODES BIN [OUT]
set -euo pipefail
cd "$(dirname "$0")/.."
corner=${1:?corner}
codes=${2:?codes}
bin=${3:?tone bin}
out=${4:-build/accurate_${corner}_${codes}}
mkdir -p "$out"

source scripts/record_deck.sh
one_code_deck "$out/deck" "$corner" "$bin"
record_deck "$out/deck" "$out/run" "$codes"
sed -i -E "s/^\.option xtrtol=2$/.option reltol=1e-4/" "$out/run/run.sp"
grep -q '^\.option reltol=1e-4$' "$out/run/run.sp" || { echo "accurate_record: numerics edit missed" >&2; exit 1; }

(cd "$out/run" && SPICE_USERINIT_DIR=. /usr/bin/time -v ngspice -b run.sp > run.log 2> time.log)
python3 scripts/codes.py spectrum --codes "$codes" --record "$out/run/codes.txt" > "$out/record.codes"

# the model over the same record, noise off, parameters from the model bench at the corner
signoff sim signoff/volcas.toml model --corner "$corner" --samples 0 -j 1 --out "$out/model" > "$out/model.log" 2>&1
params=$(find "$out/model/spec/model" -name model_params.txt | head -1)
[ -n "$params" ] || { echo "accurate_record: the model bench wrote no parameters" >&2; exit 1; }
python3 scripts/model_run.py "$params" --codes "$codes" --bin "$bin" --out "$out/model.codes" > /dev/null

for name in record model; do
    echo "$name: $(python3 scripts/fft.py --coherent "$out/$name.codes" | tr '\n' ' ')"
done | tee "$out/sndr.txt"
