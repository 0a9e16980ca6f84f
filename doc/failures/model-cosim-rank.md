# Model: ngspice crashed with two d_cosim instances

A deck with two d_cosim instances ended in a segmentation fault at the start of the transient, after the warning "Duplicate value 1 in cm_irreversible()". Every d_cosim instance registers itself with its irreversible parameter, which defaults to 1, and ngspice 45 does not survive two instances of one rank.

Each d_cosim instance in the model deck now has its own rank: the logic 1, the mux 2, the divider 3 and the counter 4.
