* a netlist without the core
.subckt cdac top vss
.ends
