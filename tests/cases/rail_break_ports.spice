* rail_break_ports.spice : a rail break without its right vdd end
.subckt detox_rail_break vdd_left vss iovdd iovss
*.PININFO vdd_left:B vss:B iovdd:B iovss:B
.ends
