* dfrbp_1_setup cell case: a resistor without a value, which ngspice ignores with a warning
.subckt detox_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS
Rq Q D
Rqn Q_N VSS 1k
.ends detox_dfrbp_1
