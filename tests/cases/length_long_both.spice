* length_long_both.spice : buffer with a long first stage, 1.0 um NMOS and 0.6 um PMOS, and a short PMOS at 0.40 um in the second
.subckt detox_length_long_both A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
XMN1 n1 A VSS VSS sg13_hv_nmos w=0.75u l=1.0u ng=1
XMP1 n1 A VDD VDD sg13_hv_pmos w=1.8u l=0.6u ng=1
XMN2 X n1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=2
XMP2 X n1 VDD VDD sg13_hv_pmos w=3.6u l=0.4u ng=2
.ends
