* Area study case: a netlist with no kit device
.subckt no_device IN OUT
R1 IN OUT 1k
.ends no_device
