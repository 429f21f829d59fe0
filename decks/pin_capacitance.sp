* input pin capacitance: ramp on the pin through its source, charge over swing
echo "zd_point {point} kind=pin_capacitance pin={pin} edge={edge} side={side} tr={tr}"
alterparam tf={full}
alterparam sa={select_input}
alterparam se={select_enable}
alterparam sz=0
alterparam so=0
alterparam rz=1e15
alterparam a0={input_from}
alterparam a1={input_to}
alterparam e0={enable_from}
alterparam e1={enable_to}
alterparam z0={z_from}
alterparam z1={z_from}
alterparam zi={z_from}
alterparam cl={applied}
alterparam din={input_threshold}
alterparam dout={input_threshold}
alterparam slo={input_slew_from}
alterparam shi={input_slew_to}
alterparam tlo={input_slew_from}
alterparam thi={input_slew_to}
alterparam tend={charge_to}
reset
tran {step} {stop} 0 {step}
meas tran zd_q integ i({source}) from={charge_from} to={charge_to}
{readback}
destroy all
echo "zd_end {point}"
