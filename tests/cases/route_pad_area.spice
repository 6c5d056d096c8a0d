* route_pad_area.spice : AOI21 of mixed lengths whose contact and Via1 pad fall under M1.d
.subckt detox_route_pad_area A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
XMN0 Y A1 n1 VSS sg13_hv_nmos w=1.00u l=0.51u ng=2
XMN1 n1 A2 VSS VSS sg13_hv_nmos w=3.00u l=0.8u ng=2
XMN2 Y B VSS VSS sg13_hv_nmos w=1.50u l=2.0u ng=1
XMP3 n2 A1 VDD VDD sg13_hv_pmos w=2.40u l=0.77u ng=1
XMP4 n2 A2 VDD VDD sg13_hv_pmos w=0.90u l=0.43u ng=3
XMP5 Y B n2 VDD sg13_hv_pmos w=0.60u l=0.6u ng=2
.ends
