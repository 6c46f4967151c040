#!/bin/bash
# Decimator self-checking bench: Verilator build and run around the real-number model
# usage: benches/decim.sh [MODEL.sv [PARAMS]]
set -u

model=${1:-model/mod2_model.sv}
params=${2:-model/ideal.params}
out=${SIGNOFF_DIR:-build/decim}

for file in "$model" "$params" rtl/sinc3.sv verif/sinc3_tb.sv; do
  if [ ! -f "$file" ]; then
    echo "decim: $file is missing" >&2
    exit 1
  fi
done
mkdir -p "$out"

# Verilator's own C++ is compiled without optimisation, because its compile time outweighs the run.
if ! verilator --binary --timing -Wno-fatal --timescale 1ns/1fs \
    --x-assign unique --x-initial unique --top-module sinc3_tb -Mdir "$out/obj" -j 2 \
    -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
    "$model" rtl/sinc3.sv verif/sinc3_tb.sv > "$out/build.log" 2>&1; then
  tail -n 20 "$out/build.log" >&2
  echo "decim: the bench failed to build" >&2
  exit 1
fi

"$out/obj/Vsinc3_tb" +model_params="$params" +verilator+rand+reset+2 +verilator+seed+1 > "$out/run.log" 2>&1
status=$?
grep -E '^(FAIL|failures = |words_compared = )' "$out/run.log"
if [ $status -ne 0 ]; then
  echo "decim: the simulation exited with status $status" >&2
  exit 1
fi

# both figures, each exactly once
for figure in failures words_compared; do
  if [ "$(grep -c -E "^$figure = [0-9]+$" "$out/run.log")" -ne 1 ]; then
    echo "decim: no single $figure line in the run's output" >&2
    exit 1
  fi
done
