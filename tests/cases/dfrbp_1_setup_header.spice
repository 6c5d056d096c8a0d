* dfrbp_1_setup header case: no models, the corner's supply only
.param vdd=3.3
