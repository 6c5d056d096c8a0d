* dfrbp_1_setup cell case: D and CLK in the other order
.subckt detox_dfrbp_1 D CLK RESET_B Q Q_N VDD VSS
Rq Q D 1k
Rqn Q_N VSS 1k
.ends detox_dfrbp_1
