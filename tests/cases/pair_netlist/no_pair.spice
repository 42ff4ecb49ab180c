* a top without the stage_pair subcircuit
.include ../build/netlist/child.spice
