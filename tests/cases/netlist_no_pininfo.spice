* netlist_no_pininfo.spice : no pin information at all
.subckt detox_case A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=1
.ends
