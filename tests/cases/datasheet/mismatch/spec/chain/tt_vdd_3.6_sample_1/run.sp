* run at tt, 3.6 V, 27 C
.param vdd=3.6
