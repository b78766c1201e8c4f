* corner ff_cold
.param vdd=0.7
.param cwire=3e-16
