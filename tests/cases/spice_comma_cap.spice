* spice_comma_cap.spice : extracted detox_inv_1 with a comma in the value of Cw4, line 9
.subckt detox_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.255p pd=2.18u as=0.255p ps=2.18u w=0.75u l=0.45u pre_layout=0
X1 Y A VDD VDD sg13_hv_pmos ad=0.612p pd=4.28u as=0.612p ps=4.28u w=1.8u l=0.45u pre_layout=0
Cw0 A VDD 5.865e-17
Cw1 A VDD 2.3241e-16
Cw2 A VSS 4.304e-17
Cw3 A VSS 3.8415e-16
Cw4 A Y 2,117e-16
Cw5 VDD VSS 5.4e-18
Cw6 VDD VSS 5.88e-18
Cw7 VDD VSS 1.5213e-16
Cw8 VDD Y 4.772e-17
Cw9 VDD Y 1.1319e-16
Cw10 VSS Y 6.51e-17
Cw11 VSS Y 2.8392e-16
.ends detox_inv_1
