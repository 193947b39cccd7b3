* run at ss, 3 V, 85 C
.param vdd=3.0
