* dfrbp_1_setup cell case: Q tied high, so no 0 is stored before the edge
.subckt detox_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS
Rq Q VDD 1k
Rqn Q_N VSS 1k
.ends detox_dfrbp_1
