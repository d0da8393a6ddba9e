#!/usr/bin/env bash
# Rows of a pending list that hold an accuracy gate: exit 1 and print them, exit 0 when there is none,
# exit 2 when the list cannot be read
set -euo pipefail
list=${1:?usage: pending-accuracy-rows.sh PENDING}
if [ ! -r "$list" ]; then
    echo "pending-accuracy-rows: cannot read $list" >&2
    exit 2
fi

# our own held-out, ring and path rows, and signoff's reference and arcs checks of our Liberty
pattern='^[^ ]+:(spec:)?(heldout_[a-z]+|sf_equivalence|ring_eq10|paths|paths_count|reference|arcs)([ :]|$)'
if grep -nE "$pattern" "$list"; then
    exit 1
fi
exit 0
