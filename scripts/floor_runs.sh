#!/usr/bin/env bash
# Controlled records for the in-band floor: the 128-code tt record of
# benches/spectrum.toml (bin 3), once as it is and once with each single change.
# Every run takes one ngspice thread; all of them start at once.
set -euo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/floor}
config=benches/spectrum.toml
point="--corner tt --samples 0 -j 1 --at codes=128 --at bin=3"
mkdir -p "$out"

# as it is, and with the schematic integrator, through signoff
signoff sim $config spectrum $point --out "$out/base" > "$out/base.log" 2>&1 &
signoff sim $config spectrum $point --schematic --out "$out/schematic" > "$out/schematic.log" 2>&1 &

# the other changes are edits of a copy of the base run's deck
base="$out/base/spec/spectrum/tt_bin_3.0_codes_128.0"
for wait in $(seq 120); do
    [ -s "$base/run.sp" ] && [ -s "$base/cells.spice" ] && break
    sleep 1
done
[ -s "$base/run.sp" ] || { echo "floor_runs: signoff wrote no deck in $base" >&2; exit 1; }

copy() {
    local name=$1
    rm -rf "$out/$name"
    mkdir -p "$out/$name"
    cp "$base/run.sp" "$base/cells.spice" "$out/base/spice/.spiceinit" "$out/$name/"
    ln -s "$(readlink -f "$base"/cosim*)" "$out/$name/$(basename "$base"/cosim*)"
}

# ideal supplies: 1 mOhm in place of the 10 Ohm feed
copy supply
sed -i -E 's/^(rsup_vdd[ad] \S+ \S+) 10$/\1 1m/' "$out/supply/run.sp"
[ "$(grep -cE '^rsup_vdd[ad] \S+ \S+ 1m$' "$out/supply/run.sp")" = 2 ] || { echo "floor_runs: supply edit missed" >&2; exit 1; }

# numerics: trtol 1 (no xtrtol) and reltol 1e-4
copy numerics
sed -i -E 's/^\.option xtrtol=2$/.option reltol=1e-4/' "$out/numerics/run.sp"
grep -q '^\.option reltol=1e-4$' "$out/numerics/run.sp" || { echo "floor_runs: numerics edit missed" >&2; exit 1; }

# element rotation held still: a patched copy of the controller
copy held
rm -rf "$out/held/rtl"
mkdir -p "$out/held/rtl"
cp rtl/volcas_ctrl.sv spice/volcas_ctrl_cosim.sv "$out/held/rtl/"
patch -s "$out/held/rtl/volcas_ctrl.sv" < benches/floor/rotation_held.patch
iverilog -g2012 -o "$out/held/volcas_ctrl_held.vvp" "$out/held/rtl/volcas_ctrl_cosim.sv" "$out/held/rtl/volcas_ctrl.sv"
ln -sfn "$(readlink -f "$out/held/volcas_ctrl_held.vvp")" "$out/held/$(basename "$base"/cosim*)"

for name in supply numerics held; do
    (cd "$out/$name" && SPICE_USERINIT_DIR=. /usr/bin/time -v ngspice -b run.sp > run.log 2> time.log) &
done
wait

# codes of every run
for name in base schematic supply numerics held; do
    folder=$out/$name
    [ -d "$out/$name/spec" ] && folder=$(dirname "$(find "$out/$name/spec" -name codes.txt | head -1)")
    python3 scripts/codes.py spectrum --codes 128 --record "$folder/codes.txt" > "$out/$name.codes" || echo "floor_runs: $name gave no codes" >&2
done
