# corner_inf_temp.toml : the typical corner at a temp of inf, line 8
kind = "cells"

[[corner]]
name    = "typ_3p30V_25C"
process = "tt"
vdd     = 3.3
temp    = inf

[[corner]]
name    = "slow_3p00V_125C"
process = "ss"
vdd     = 3.0
temp    = 125
res     = "wcs"
cap     = "wcs"
