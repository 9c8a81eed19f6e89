#!/bin/sh
# Compiles the logic and its d_cosim wrapper into build/logic/thinstep_logic.vvp for ngspice (simulation="ivlng").
set -eu
cd "$(dirname "$0")/../.."
mkdir -p build/logic
iverilog -g2012 -s thinstep_logic_cosim -o build/logic/thinstep_logic.vvp \
  benches/logic/thinstep_logic_cosim.sv rtl/thinstep_logic.sv
