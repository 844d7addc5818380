#!/bin/sh
# Unit tests of the Yosys-netlist to SPICE converter.
set -eu
cd "$(dirname "$0")/../.."
python3 -m unittest discover -s tests/fsm -p 'test_*.py' 2>&1
