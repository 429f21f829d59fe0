.lib tt
.model sky130_fd_pr__nfet_01v8 nmos level=54 version=4.5
.model sky130_fd_pr__pfet_01v8_hvt pmos level=54 version=4.5
.endl tt

.lib ss
.model sky130_fd_pr__nfet_01v8 nmos level=54 version=4.5
.model sky130_fd_pr__pfet_01v8_hvt pmos level=54 version=4.5
.endl ss
