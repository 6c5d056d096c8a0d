# char_slow_fails.toml : two corners, the second on a capacitor section that the kit lacks

[[corner]]
name    = "typ_3p30V_25C"
process = "tt"
vdd     = 3.3
temp    = 25

[[corner]]
name    = "slow_3p00V_125C"
process = "ss"
vdd     = 3.0
temp    = 125
res     = "wcs"
cap     = "nokit"
