.option seed=7
.temp 125
.param vdd=1.08 vcc_pa=1.08
