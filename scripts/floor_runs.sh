#!/usr/bin/env bash
# Controlled records for the in-band floor: the 128-code tt record of benches/spectrum.toml
# (tone in bin 3), each with one change from the circuit as it is. Every run takes one ngspice thread,
# and all start at once.
set -euo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/floor}
mkdir -p "$out"

source scripts/record_deck.sh

# Decks: a one-code run of each netlist gives signoff's deck and cells, which the runs copy
# with the record set to 128 codes.
one_code_deck "$out/deck_extracted" tt 3
one_code_deck "$out/deck_schematic" tt 3 --schematic

copy() {
    record_deck "$out/deck_$2" "$out/$1" 128
}

# the circuit as it is
copy base extracted

# ideal supplies: 1 mOhm in place of the 10 Ohm feed
copy supply extracted
sed -i -E 's/^(rsup_vdd[ad] \S+ \S+) 10$/\1 1m/' "$out/supply/run.sp"
[ "$(grep -cE '^rsup_vdd[ad] \S+ \S+ 1m$' "$out/supply/run.sp")" = 2 ] || { echo "floor_runs: supply edit missed" >&2; exit 1; }

# numerics: trtol 1 (no xtrtol) and reltol 1e-4
copy numerics extracted
sed -i -E 's/^\.option xtrtol=2$/.option reltol=1e-4/' "$out/numerics/run.sp"
grep -q '^\.option reltol=1e-4$' "$out/numerics/run.sp" || { echo "floor_runs: numerics edit missed" >&2; exit 1; }

# schematic integrator with its estimated wire loads
copy schematic schematic

# element rotation held still: a patched copy of the controller
copy held extracted
mkdir -p "$out/held/rtl"
cp rtl/volcas_ctrl.sv spice/volcas_ctrl_cosim.sv "$out/held/rtl/"
patch -s "$out/held/rtl/volcas_ctrl.sv" < benches/floor/rotation_held.patch
iverilog -g2012 -o "$out/held/volcas_ctrl_held.vvp" "$out/held/rtl/volcas_ctrl_cosim.sv" "$out/held/rtl/volcas_ctrl.sv"
ln -sfn "$(readlink -f "$out/held/volcas_ctrl_held.vvp")" "$out/held/$(basename "$out"/held/cosim*)"

for name in base supply numerics schematic held; do
    (cd "$out/$name" && SPICE_USERINIT_DIR=. /usr/bin/time -v ngspice -b run.sp > run.log 2> time.log) &
done
wait

# codes of every run
for name in base supply numerics schematic held; do
    python3 scripts/codes.py spectrum --codes 128 --record "$out/$name/codes.txt" > "$out/$name.codes" \
        || echo "floor_runs: $name gave no codes" >&2
done
