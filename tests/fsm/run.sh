#!/bin/sh
set -e
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p build/fsm

for test in reset climb force; do
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ${test}_tb -o build/fsm/${test}_tb.vvp \
        tests/fsm/${test}_tb.sv tests/fsm/vout_model.sv rtl/cal_fsm.sv \
        $cells/primitives.v $cells/sky130_fd_sc_hd.v
    vvp -n build/fsm/${test}_tb.vvp
done
