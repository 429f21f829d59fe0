* three_state_enable arc: Z held at the other rail by .ic alone, ramp on the enable pin
echo "zd_point {point} kind=three_state_enable edge={edge} tr={tr} load={load}"
alterparam tf={full}
alterparam sa=0
alterparam se=1
alterparam sz=0
alterparam so=1
alterparam rz=1e15
alterparam a0={input_level}
alterparam a1={input_level}
alterparam e0={enable_off}
alterparam e1={enable_on}
alterparam z0={z_from}
alterparam z1={z_from}
alterparam zi={z_from}
alterparam cl={applied}
alterparam din={input_threshold}
alterparam dout={output_threshold}
alterparam slo={slew_from}
alterparam shi={slew_to}
alterparam tlo={ramp_from}
alterparam thi={ramp_to}
alterparam tend=0
reset
tran {step} {stop} 0 {step}
{readback}
destroy all
echo "zd_end {point}"
