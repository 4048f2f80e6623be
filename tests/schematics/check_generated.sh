#!/usr/bin/env bash
# Committed schematics must equal what their generators write
set -uo pipefail
cd "$(dirname "$0")/../.."
python=${PYTHON:-python3}

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

generators=(cells/gen/volcas_*.py)
if [ ! -e "${generators[0]}" ]; then
    echo "check_generated: no generators found in cells/gen" >&2
    exit 1
fi

failed=0
for generator in "${generators[@]}"; do
    cell=$(basename "$generator" .py)
    if ! "$python" "$generator" "$scratch/$cell.sch"; then
        echo "check_generated: $cell: $generator failed" >&2
        failed=1
    elif [ ! -f "cells/$cell.sch" ]; then
        echo "check_generated: $cell: cells/$cell.sch is not committed" >&2
        failed=1
    elif ! cmp -s "$scratch/$cell.sch" "cells/$cell.sch"; then
        echo "check_generated: $cell: cells/$cell.sch differs from the output of $generator" >&2
        diff -u "cells/$cell.sch" "$scratch/$cell.sch" | head -20 >&2
        failed=1
    else
        echo "check_generated: $cell: matches $generator"
    fi
done

# cells without a generator
for schematic in cells/volcas_*.sch; do
    cell=$(basename "$schematic" .sch)
    [ -f "cells/gen/$cell.py" ] || echo "check_generated: $cell: no generator, not checked"
done

exit $failed
