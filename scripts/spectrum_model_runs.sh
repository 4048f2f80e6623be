#!/usr/bin/env bash
# The model side of doc/spectrum.md without the transistor records: the model bench at tt and ss_cold,
# the model with noise off over every record of the report and over 24 wake-up instants, the card
# spread on the tt parameters, and the report with the transistor figures carried from
# doc/spectrum_transistors.toml. At most two processes run at a time.
# Usage: scripts/spectrum_model_runs.sh [BUILD] [ACCURATE_CORNER ACCURATE_CODES ACCURATE_BIN]
set -euo pipefail
cd "$(dirname "$0")/.."
build=${1:-build}
accurate_corner=${2:-ss_cold}
accurate_codes=${3:-128}
accurate_bin=${4:-3}
accurate="$build/accurate_${accurate_corner}_${accurate_codes}"
mkdir -p "$build/spectrum" "$build/floor" "$accurate"

for corner in tt ss_cold; do
    signoff sim signoff/volcas.toml model --corner $corner --samples 0 -j 1 \
        --out "$build/spectrum/model_$corner" > "$build/spectrum/model_$corner.log" 2>&1 &
done
wait

params() {
    local found
    found=$(find "$build/spectrum/model_$1/spec/model" -name model_params.txt 2>/dev/null | head -1)
    [ -n "$found" ] || { echo "spectrum_model_runs: the model bench at $1 wrote no parameters" >&2; return 1; }
    echo "$found"
}
tt=$(params tt)
ss_cold=$(params ss_cold)
case $accurate_corner in
    tt) accurate_params=$tt ;;
    ss_cold) accurate_params=$ss_cold ;;
    *) echo "spectrum_model_runs: no model parameters at $accurate_corner" >&2; exit 1 ;;
esac

# the model over the records, noise off
for corner in tt ss_cold; do
    python3 scripts/model_run.py "${!corner}" --codes 256 --bin 5 --out "$build/spectrum/model_$corner.codes" > /dev/null
    python3 scripts/record_spread.py "${!corner}" --codes 256 --bin 5 --out "$build/spectrum/spread_$corner" \
        > "$build/spectrum/spread_$corner.txt" &
done
python3 scripts/record_spread.py ideal --codes 256 --bin 5 --out "$build/spectrum/spread_ideal" \
    > "$build/spectrum/spread_ideal.txt"
wait
python3 scripts/model_run.py "$tt" --codes 128 --bin 3 --out "$build/floor/model.codes" > /dev/null
python3 scripts/model_run.py "$accurate_params" --codes "$accurate_codes" --bin "$accurate_bin" \
    --out "$accurate/model.codes" > /dev/null

python3 scripts/card_spread.py "$tt" --out "$build/card_spread" --jobs 2
python3 scripts/spectrum_report.py --build "$build" --transistors doc/spectrum_transistors.toml
