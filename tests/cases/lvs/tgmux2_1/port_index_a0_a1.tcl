# A0 and A1 exchange port indices, labels and wiring untouched: the layout publishes A1 before A0 (its .subckt line
# and LEF), which netgen passes (pins matched by name); the port order rule (gen/portorder.tcl) must fail it.
swap_port_index A0 A1
