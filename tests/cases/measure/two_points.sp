* einvn_4 enable arc, two points for the measure parser
* two_points.out is this deck's output from ngspice -b two_points.sp 2>&1, run with a HOME
* whose .spiceinit sets num_threads=1 and ngbehavior=hsa, in a folder holding links to the kit's
* libs.tech/combined/sky130.lib.spice and libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.lib "sky130.lib.spice" tt
.include "sky130_fd_sc_hd.spice"
.temp 25
.param vdd=1.8
.param tr=100p cl=10f zi=0 e0=1.8 e1=0 t0=100p dlo=0.9 slo=0.36 shi=1.44
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 0
vte te 0 pwl(0 {e0} {t0} {e0} {t0+tr/0.6} {e1})
xdut a te vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__einvn_4
cload z 0 {cl}
.ic v(z)={zi}
.meas tran zd_delay trig v(te) val={dlo} cross=1 targ v(z) val={dlo} cross=1
.meas tran zd_slew trig v(z) val={slo} cross=1 targ v(z) val={shi} cross=1
.meas tran zd_q integ i(vpwr) from=100p to=500p
.option method=gear reltol=1e-3
.control
echo "zd_point 0 kind=enable edge=rise tr=2.000000e-11 load=1.000000e-14"
alterparam tr=20p
alterparam cl=10f
reset
tran 1p 2n
print @cload[capacitance]
echo "zd_end 0"
echo "zd_point 1 kind=enable edge=rise tr=2.000000e-10 load=5.000000e-14"
alterparam tr=200p
alterparam cl=50f
alterparam zi=1.8
reset
tran 1p 2n
print @cload[capacitance]
echo "zd_end 1"
echo "zd_done"
quit
.endc
.end
