* zone-drift bench for {cell}
.include "header.sp"
.include "cell.sp"

.param tf=100p t0=50p a0=0 a1=0 e0=0 e1=0 z0=0 z1=0 zi=0 cl=1f rz=1e15
.param sa=1 se=0 sz=0 so=1 din=0.9 dout=0.9 slo=0.36 shi=1.44 tlo=0.36 thi=1.44 tend=0

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
va a 0 pwl(0 'a0' 't0' 'a0' 't0+tf' 'a1')
ven en 0 pwl(0 'e0' 't0' 'e0' 't0+tf' 'e1')
vz zs 0 pwl(0 'z0' 't0' 'z0' 't0+tf' 'z1')
rz zs z 'rz'
{instance}
cload z 0 'cl'

* trig follows the ramped source, out follows Z, or trig where Z is forced
btrig trig 0 v = sa*v(a) + se*v(en) + sz*v(zs)
bout out 0 v = so*v(z) + (1-so)*v(trig)

.ic v(z)='zi'

* every point takes all four, so that autostop in the header ends each transient
.meas tran zd_delay trig v(trig) val='din' cross=1 targ v(out) val='dout' cross=1
.meas tran zd_slew trig v(out) val='slo' cross=1 targ v(out) val='shi' cross=1
.meas tran zd_tin trig v(trig) val='tlo' cross=1 targ v(trig) val='thi' cross=1
.meas tran zd_hold find v(out) at='tend'

* each point destroys its plots once they are read, because ngspice slows down as hundreds of plots pile up
.control
{points}
echo "zd_done"
quit
.endc
.end
