* rail_break_device.spice : a rail break with a device, line 5
.subckt detox_rail_break vdd_left vdd_right vss iovdd iovss
*.PININFO vdd_left:B vdd_right:B vss:B iovdd:B iovss:B

XD vdd_left vdd_right dpantenna w=0.48u l=0.48u
.ends
