#!/bin/sh
# ngspice, then its waveform without the last row, with a clean log
ngspice "$@" || exit
[ "$1" = "-b" ] && [ -f wave.txt ] || exit 0
sed '$d' wave.txt > wave.cut && mv wave.cut wave.txt
