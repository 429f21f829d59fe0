* tri-state drivers for the preflight checks

.subckt drv_buffer A TE_B VGND VNB VPB VPWR Z
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt drv_inverter A TE VGND VNB VPB VPWR Z
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends

* output pin named Y instead of Z
.subckt drv_no_z A TE VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* in the netlist but not in cells.lef
.subckt drv_unplaced A TE VGND VNB VPB VPWR Z
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* a device with no length, for the area taken from the devices
.subckt drv_no_length A TE VGND VNB VPB VPWR Z
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u
.ends
