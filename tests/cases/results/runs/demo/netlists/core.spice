* core, stand-in for the extracted netlist that signoff writes
.subckt core a b
.ends core
