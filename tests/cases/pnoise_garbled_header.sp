* garbled header
.param vdd=1.8
.inc1ude /nowhere/models.spice
.option seed=
