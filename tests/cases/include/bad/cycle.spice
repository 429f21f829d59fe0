.param x=1
.include cycle.spice
