#!/usr/bin/env bash
# Regenerates the deliberate-bug patches against the current sources
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

make_patch() {
    local name="$1" file="$2" from="$3" to="$4" about="$5"
    mkdir -p "$work/a/$(dirname "$file")" "$work/b/$(dirname "$file")"
    cp "$file" "$work/a/$file"
    grep -qF -- "$from" "$file" || { echo "make_patches: $file has no line '$from'" >&2; exit 1; }
    python3 - "$file" "$work/b/$file" "$from" "$to" <<'PY'
import sys
source, target, old, new = sys.argv[1:]
text = open(source).read()
assert text.count(old) == 1, "the line to change must occur exactly once"
open(target, "w").write(text.replace(old, new))
PY
    {
        echo "Deliberate test bug for signoff's faults check; never apply it to the product."
        echo "$about"
        echo
        (cd "$work" && diff -u --label "a/$file" --label "b/$file" "a/$file" "b/$file" || true)
    } > "tests/faults/$name.patch"
    rm -rf "$work/a" "$work/b"
}

make_patch phase_labels_exchanged src/bench/case.cpp \
    'return item.phase == Phase::in_phase ? victim_rises : !victim_rises;' \
    'return item.phase == Phase::anti_phase ? victim_rises : !victim_rises;' \
    "It exchanges the in-phase and anti-phase labels where the aggressor direction is chosen."

make_patch skew_sign_flipped src/bench/deck.cpp \
    'double crossing = victim_input_crossing(context, net, item) + item.skew;' \
    'double crossing = victim_input_crossing(context, net, item) - item.skew;' \
    "It flips the sign of the aggressor skew where the deck writer places the aggressor ramps."
