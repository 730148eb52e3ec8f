#!/bin/sh
set -u
rtl=$1
image=$2

rm -f "$image" "$image.f"
if ! command -v iverilog > /dev/null; then
    echo "Error: iverilog is not installed, so wake_ctrl cannot run in d_cosim"
    exit 1
fi

# The RTL carries no timescale. Icarus would then step in whole seconds, and
# d_cosim would never see an output of wake_ctrl change.
printf '+timescale+1ns/1ps\n' > "$image.f"
if ! iverilog -g2012 -f "$image.f" -o "$image" "$rtl" 2>&1; then
    echo "Error: iverilog could not compile $rtl"
    rm -f "$image"
    exit 1
fi
