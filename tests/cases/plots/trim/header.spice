* tt
.option seed=1 noopiter
.temp 27
.param vdd=1.8
