* three_state_disable arc: Z held at a rail by the driver against the pull, ramp on the enable pin
echo "zd_point {point} kind=three_state_disable edge={edge} tr={tr} load={load} pull={pull}"
alterparam tf={full}
alterparam sa=0
alterparam se=1
alterparam sz=0
alterparam so=1
alterparam rz={pull}
alterparam a0={input_level}
alterparam a1={input_level}
alterparam e0={enable_on}
alterparam e1={enable_off}
alterparam z0={pull_to}
alterparam z1={pull_to}
alterparam zi={pull_to}
alterparam cl={applied}
alterparam din={input_threshold}
alterparam dout={pull_to}
alterparam slo={pull_to}
alterparam shi={pull_to}
alterparam tlo={ramp_from}
alterparam thi={ramp_to}
alterparam tend={held_at}
reset
* held level from the operating point, which ignores .ic; the transient starts from it
op
let zd_op = v(z)
let zd_vdd = v(vpwr)
let zd_target = zd_op {toward} {change}*zd_vdd
print zd_op zd_vdd zd_target
alterparam zi=$&zd_op
alterparam dout=$&zd_target
alterparam slo=$&zd_target
alterparam shi=$&zd_target
reset
tran {step} {stop} 0 {step}
{readback}
destroy all
echo "zd_end {point}"
