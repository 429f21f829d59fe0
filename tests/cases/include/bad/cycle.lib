.lib a
.include cycle.spice
.endl a
