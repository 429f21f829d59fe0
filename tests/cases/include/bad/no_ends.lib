.lib a
.subckt open d s
r1 d s 1
.endl a
