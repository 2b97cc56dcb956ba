#!/bin/sh
# Reset test in Icarus
# Runs from the project root given as the first argument (default: here) and fails on any unknown
# output bit, on a build error, or when the count is missing.
set -u
root=${1:-.}
out=${2:-build/reset}
mkdir -p "$out"
echo "reset-test: compiling $root/rtl with Icarus"
if ! iverilog -g2012 -I"$root/rtl" -o "$out/reset_tb.vvp" "$root"/rtl/*.sv "$root/tests/logic/reset_tb.sv"; then
    echo "reset-test: compile failed" >&2
    exit 1
fi
if ! vvp -n "$out/reset_tb.vvp" > "$out/reset.log" 2>&1; then
    cat "$out/reset.log"
    echo "reset-test: simulation failed" >&2
    exit 1
fi
cat "$out/reset.log"
count=$(sed -n 's/^reset_unknown_bits = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
if [ -z "$count" ]; then
    echo "reset-test: no reset_unknown_bits line" >&2
    exit 1
fi
if [ "$count" -ne 0 ]; then
    echo "reset-test: $count output bits unknown after reset" >&2
    exit 1
fi
echo "reset-test: pass"
