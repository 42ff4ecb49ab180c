* test top for scripts/pair_netlist.tcl

.include ../build/netlist/child.spice

.subckt stage_pair A B VSS
xone A B child
xwire A VSS cparasitic
+ c=50f
xtwo B A child
.ends stage_pair
