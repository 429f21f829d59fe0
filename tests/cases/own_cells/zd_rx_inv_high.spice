* zd_rx_inv with its pfet widened to 6.9 um, switching just above vdd/2 + 50 mV
.subckt zd_rx_inv_high A VGND VNB VPB VPWR Y
Xa_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
Xa_p Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=6.9 l=0.15
.ends
