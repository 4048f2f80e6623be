# Sourced by the spectrum record scripts: the deck of a transistor record, written by signoff for a
# one-code run of benches/spectrum.toml and copied with the record length asked for.

# one_code_deck OUT CORNER BIN [signoff sim options]
# The post of a one-code record fails (one code has no odd and even halves), so only the deck is checked.
one_code_deck() {
    local out=$1 corner=$2 bin=$3
    shift 3
    signoff sim benches/spectrum.toml spectrum --corner "$corner" --samples 0 -j 1 --at codes=1 --at "bin=$bin" \
        "$@" --out "$out" > "$out.log" 2>&1 || true
    [ -n "$(find "$out/spec" -name run.sp 2>/dev/null | head -1)" ] \
        || { echo "record_deck: signoff wrote no deck in $out, see $out.log" >&2; return 1; }
}

# record_deck DECK DEST CODES
record_deck() {
    local deck=$1 dest=$2 codes=$3 source
    source=$(dirname "$(find "$deck/spec" -name run.sp | head -1)")
    [ -s "$source/run.sp" ] || { echo "record_deck: signoff wrote no deck in $deck" >&2; return 1; }
    rm -rf "${dest:?}"
    mkdir -p "$dest"
    cp "$source/run.sp" "$source/cells.spice" "$deck/spice/.spiceinit" "$dest/"
    ln -s "$(readlink -f "$source"/cosim*)" "$dest/$(basename "$source"/cosim*)"
    sed -i -E "s/^\.param codes=1\.0$/.param codes=${codes}.0/" "$dest/run.sp"
    if grep -q '^\.param codes=1\.0$' "$dest/run.sp" || ! grep -q "^\.param codes=${codes}\.0$" "$dest/run.sp"; then
        echo "record_deck: $dest keeps no record length" >&2
        return 1
    fi
}
