#!/bin/bash
# Decimator reset test in Icarus
set -u

out=${SIGNOFF_DIR:-build/decim_reset}
mkdir -p "$out"

if ! iverilog -g2012 -o "$out/reset_tb.vvp" verif/reset_tb.sv rtl/sinc3.sv > "$out/build.log" 2>&1; then
  cat "$out/build.log" >&2
  echo "decim_reset: the test failed to build" >&2
  exit 1
fi

vvp -n "$out/reset_tb.vvp" > "$out/run.log" 2>&1
status=$?
grep -E '^FAIL| unknown |^unknown_bits = ' "$out/run.log"
if [ $status -ne 0 ]; then
  echo "decim_reset: the simulation exited with status $status" >&2
  exit 1
fi

if [ "$(grep -c -E '^unknown_bits = [0-9]+$' "$out/run.log")" -ne 1 ]; then
  echo "decim_reset: no single unknown_bits line in the run's output" >&2
  exit 1
fi
