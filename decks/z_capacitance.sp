* Z pin capacitance: driver off, ramp on Z through vz, charge over swing
echo "zd_point {point} kind=z_capacitance edge={edge} side={side} tr={tr}"
alterparam tf={full}
alterparam sa=0
alterparam se=0
alterparam sz=1
alterparam so=0
alterparam rz=1e-3
alterparam a0={input_level}
alterparam a1={input_level}
alterparam e0={enable_off}
alterparam e1={enable_off}
alterparam z0={z_from}
alterparam z1={z_to}
alterparam zi={z_from}
alterparam cl=0
alterparam din={output_threshold}
alterparam dout={output_threshold}
alterparam slo={slew_from}
alterparam shi={slew_to}
alterparam tlo={slew_from}
alterparam thi={slew_to}
alterparam tend={charge_to}
reset
tran {step} {stop} 0 {step}
meas tran zd_q integ i(vz) from={charge_from} to={charge_to}
{readback}
destroy all
echo "zd_end {point}"
