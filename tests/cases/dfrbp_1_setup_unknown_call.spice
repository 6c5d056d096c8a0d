* dfrbp_1_setup cell case: a call of a subcircuit that nothing defines, which ngspice refuses
.subckt detox_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS
Xq Q D detox_no_such_cell
Rqn Q_N VSS 1k
.ends detox_dfrbp_1
