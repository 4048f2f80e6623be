#!/usr/bin/env bash
# Transistor spectrum records at tt and ss_cold (256 codes, tone in bin 5), the model's
# parameters from the model bench at the same corners, and the model over the same records.
# Each transistor record takes about 2.5 hours of CPU on one ngspice thread.
set -euo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/spectrum}
mkdir -p "$out"

for corner in tt ss_cold; do
    /usr/bin/time -v -o "$out/$corner.time" \
        signoff sim benches/spectrum.toml spectrum --corner $corner --samples 0 -j 1 \
        --at codes=256 --at bin=5 --out "$out/$corner" > "$out/$corner.log" 2>&1 &
    signoff sim signoff/volcas.toml model --corner $corner --samples 0 -j 1 \
        --out "$out/model_$corner" > "$out/model_$corner.log" 2>&1 &
done
wait

# the model with noise off, from the same wake-up, and over 24 wake-up instants
for corner in tt ss_cold; do
    params=$(find "$out/model_$corner/spec/model" -name model_params.txt | head -1)
    [ -n "$params" ] || { echo "spectrum_runs: the model bench at $corner wrote no parameters" >&2; exit 1; }
    python3 scripts/model_run.py "$params" --codes 256 --bin 5 --out "$out/model_$corner.codes" > /dev/null
    python3 scripts/record_spread.py "$params" --codes 256 --bin 5 --out "$out/spread_$corner" \
        > "$out/spread_$corner.txt"
done
python3 scripts/record_spread.py ideal --codes 256 --bin 5 --out "$out/spread_ideal" > "$out/spread_ideal.txt"
