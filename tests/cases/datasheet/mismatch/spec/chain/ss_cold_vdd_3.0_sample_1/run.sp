* run at ss, 3.0 V, -40 C
.param vdd=3.0
