* run at ss, 3.6 V, -40 C
.param vdd=3.6
