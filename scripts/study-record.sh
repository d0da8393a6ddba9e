#!/usr/bin/env bash
# The committed figures of the surrogate study: doc/surrogate/ and the generated tables in doc/surrogate.rst.
# The first two nets are scored at tt and ss on their whole sweep, the other nets at tt on their reduced sweep.
set -euo pipefail
kaptra=$1
workers=${2:-6}
doc=doc/surrogate.rst
other_nets=(clk_icg_mixed q_dffl q_dhl q_sdfh q_asr rst_asr)

"$kaptra" study --report doc/surrogate --workers "$workers"
net_options=()
for net in "${other_nets[@]}"; do net_options+=(--net "$net"); done
"$kaptra" study "${net_options[@]}" --corner tt --report doc/surrogate/other-nets --workers "$workers"

# splice scores.rst of a report folder between a pair of markers of the document
splice() {
    local marker=$1 tables=$2
    grep -q "^\.\. begin generated $marker\$" "$doc" || { echo "study-record: $doc has no generated $marker marker" >&2; exit 1; }
    awk -v tables="$tables" -v begin=".. begin generated $marker" -v end=".. end generated $marker" '
        $0 == begin { print; print ""; while ((getline line < tables) > 0) print line; skip = 1; next }
        $0 == end { skip = 0 }
        !skip { print }
    ' "$doc" > "$doc.new"
    mv "$doc.new" "$doc"
    rm "$tables"
}
splice scores doc/surrogate/scores.rst
splice "other nets" doc/surrogate/other-nets/scores.rst
