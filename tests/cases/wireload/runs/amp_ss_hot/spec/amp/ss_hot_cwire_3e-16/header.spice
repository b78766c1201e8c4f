* corner ss_hot
.param vdd=0.7
.param cwire=3e-16
