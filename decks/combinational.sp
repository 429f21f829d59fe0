* combinational arc: ramp on the input, enable asserted, Z loaded
echo "zd_point {point} kind=combinational edge={edge} tr={tr} load={load}"
alterparam tf={full}
alterparam sa=1
alterparam se=0
alterparam sz=0
alterparam so=1
alterparam rz=1e15
alterparam a0={input_from}
alterparam a1={input_to}
alterparam e0={enable_on}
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
