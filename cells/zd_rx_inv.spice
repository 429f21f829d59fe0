* zd_rx_inv receiver inverter, Y = !A, switching near vdd/2 at tt
.subckt zd_rx_inv A VGND VNB VPB VPWR Y

* the long nfet offsets the weak hvt pfet, so a 2 um pfet brings the threshold to vdd/2
Xa_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
Xa_p Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
.ends
