* run at ss
.param vddd=1.14
.param vdd=2.375
