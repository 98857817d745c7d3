# S1 and X exchange port indices, labels and wiring untouched: the layout publishes X before the supplies and S1
# last, which netgen passes (pins matched by name); the port order rule (gen/portorder.tcl) must fail it.
swap_port_index S1 X
