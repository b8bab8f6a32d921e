#!/bin/sh
set -e
cd "$(dirname "$0")/../.."
mkdir -p build/rtl

iverilog -g2012 -o build/rtl/conversion_control.vvp rtl/conversion_control_cosim.sv rtl/conversion_control.sv
iverilog -g2012 -o build/rtl/conversion_control_tb.vvp rtl/conversion_control.sv tests/rtl/conversion_control_tb.sv
vvp -n build/rtl/conversion_control_tb.vvp
