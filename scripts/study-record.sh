#!/usr/bin/env bash
# The committed figures of the surrogate study: doc/surrogate/ and the generated tables in doc/surrogate.rst
set -euo pipefail
kaptra=$1
workers=${2:-6}
doc=doc/surrogate.rst

"$kaptra" study --report doc/surrogate --workers "$workers"
grep -q '^\.\. begin generated scores$' "$doc" || { echo "study-record: $doc has no generated-scores marker" >&2; exit 1; }
awk -v tables=doc/surrogate/scores.rst '
    /^\.\. begin generated scores$/ { print; print ""; while ((getline line < tables) > 0) print line; skip = 1; next }
    /^\.\. end generated scores$/ { skip = 0 }
    !skip { print }
' "$doc" > "$doc.new"
mv "$doc.new" "$doc"
rm doc/surrogate/scores.rst
