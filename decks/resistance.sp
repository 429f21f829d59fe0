* on-resistance: driver on, Z swept slowly near the rail it drives, mean current
echo "zd_point {point} kind=resistance edge={edge} tr={tr}"
alterparam tf={full}
alterparam sa=0
alterparam se=0
alterparam sz=1
alterparam so=0
alterparam rz=1e-3
alterparam a0={input_level}
alterparam a1={input_level}
alterparam e0={enable_on}
alterparam e1={enable_on}
alterparam z0={z_from}
alterparam z1={z_to}
alterparam zi={z_from}
alterparam cl=0
alterparam din={sweep_threshold}
alterparam dout={sweep_threshold}
alterparam slo={sweep_from}
alterparam shi={sweep_to}
alterparam tlo={sweep_from}
alterparam thi={sweep_to}
alterparam tend={charge_to}
reset
tran {step} {stop} 0 {step}
meas tran zd_q integ i(vz) from={charge_from} to={charge_to}
{readback}
destroy all
echo "zd_end {point}"
