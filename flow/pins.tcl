set_io_pin_constraint -group -order -pin_names {clk pd count[0] count[1] count[2] count[3]} \
    -region top:*
set_io_pin_constraint -group -order -pin_names {phase_req ready} -region right:*
