* netlist_garbled.spice : a resistor line the reader does not know
.subckt detox_case A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1
R1 Y VDD 10k
.ends
