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

signoff sim benches/spectrum.toml spectrum --corner "$corner" --samples 0 -j 1 --at codes=1 --at "bin=$bin" \
    --out "$out/deck" > "$out/deck.log" 2>&1 || true
source=$(dirname "$(find "$out/deck/spec" -name run.sp | head -1)")
[ -s "$source/run.sp" ] || { echo "accurate_record: signoff wrote no deck in $out/deck" >&2; exit 1; }

rm -rf "$out/run"
mkdir -p "$out/run"
cp "$source/run.sp" "$source/cells.spice" "$out/deck/spice/.spiceinit" "$out/run/"
ln -s "$(readlink -f "$source"/cosim*)" "$out/run/$(basename "$source"/cosim*)"
sed -i -E "s/^\.param codes=1\.0$/.param codes=${codes}.0/; s/^\.option xtrtol=2$/.option reltol=1e-4/" "$out/run/run.sp"
grep -q "^\.param codes=${codes}\.0$" "$out/run/run.sp" || { echo "accurate_record: record length edit missed" >&2; exit 1; }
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
