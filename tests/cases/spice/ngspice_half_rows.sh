#!/bin/sh
# ngspice, then its waveform cut to the header and the first half of the rows, with a clean log
ngspice "$@" || exit
[ "$1" = "-b" ] && [ -f wave.txt ] || exit 0
rows=$(($(wc -l < wave.txt) - 1))
head -n $((rows / 2 + 1)) wave.txt > wave.cut && mv wave.cut wave.txt
