* garbled_standin a netlist with a device ngspice can't read
.subckt garbled_standin A A_N Z Z_N VBN VDD VSS
CA A VSS 10f
QZ Z A_N VSS no_such_model
.ends garbled_standin
