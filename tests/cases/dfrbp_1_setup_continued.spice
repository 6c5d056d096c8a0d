* dfrbp_1_setup cell case: the port list on a continuation line
.subckt detox_dfrbp_1 CLK D RESET_B
+ Q Q_N VDD VSS
Rq Q D 1k
Rqn Q_N VSS 1k
.ends detox_dfrbp_1
