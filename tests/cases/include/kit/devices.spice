* devices, parameters and options
.option scale=1.0u
.param dev_n_vth = {0.4*corner_factor}
.param
* a comment between a card and its continuation
+ dev_p_vth = {-0.4*corner_factor} helper_r = 'base_r*2'
.param base_r = 10
.param lonely = 7
.subckt DEV_N d g s b w=1 l=1
mn d g s b nmod l={l} w={w}
.model nmod nmos level=1 vto={dev_n_vth}
.ends DEV_N
.subckt dev_p d g s b w=1 l=1
xh d g s b helper
mp d g s b pmod l={l} w={w}
.ends dev_p
.subckt helper d g s b
rh d s {helper_r}
.ends helper
.model pmod.1 pmos level=1 vto={dev_p_vth}
.model pmod.2 pmos level=1 vto={dev_p_vth}
.subckt dev_unused a b
r1 a b {lonely}
.ends dev_unused
.subckt dev_binned d g s b l=1 w=1
mb d g s b bmod l={l} w={w}
.model bmod.0 nmos level=54 lmin = 1.5e-7 lmax = 1.8e-7
+ wmin = 4.2e-7 wmax = 1e-6
.model bmod.1 nmos level=54 lmin=1.8e-7 lmax=5e-7 wmin=4.2e-7 wmax=1e-6
.ends dev_binned
