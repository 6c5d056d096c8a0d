* rails.cdl : source netlists of the rail cluster cases

.SUBCKT rails_inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_cut_vdd A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_no_label A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_no_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_no_psd A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_no_nwell A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_no_thick_oxide A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_short_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_stub_pmos A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_stub_nmos A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_gate_at_edge A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_corner_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_strap A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_vdd_nmos A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MU Y A VDD VSS sg13_hv_nmos w=1.3u l=0.45u ng=1 m=1
.ENDS

.SUBCKT rails_no_transistor VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
