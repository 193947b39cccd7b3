* run at tt, 3.0 V, 27 C
.param vdd=3.0
