* two sections of a small library for the generated include
.lib a
.param corner_factor=1
.param unused_top=3
.include devices.spice
.lib 'extra.lib' tail
.endl a

.lib b
.param corner_factor=2
.include devices.spice
.endl b
