.lib a
.include absent.spice
.endl a
