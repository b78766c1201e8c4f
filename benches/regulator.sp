* Regulator loop gain, bandwidth, noise, dropout and power-down
.include header.spice
.include cells.spice
.include regulator_open.spice

* operating point, overridden by the driver
.param vctrl_set=0.34 rload=70 vload=0.3 cring=1p iload=3.2m vctrl_high=0.6 vlock_ring=0.43 iring_lock=2m

* codes shared by the bias copies
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0
ven en 0 {vdd}
voff off 0 0
vdd_bias vdd_bias 0 {vdd}

* Closed loop into the ring, linearised at its lock point
* The load resistor is made noiseless because it stands for the ring, not for a resistor.
vdd_closed vdd_closed 0 {vdd}
vctrl_src vctrl 0 dc {vctrl_set} ac 1
xbias_closed vdd_bias 0 en t0 t1 t2 0 0 0 vdd_bias itotal_closed ireg_closed icmp_closed irest_closed vlo_closed vhi_closed bias
nit_closed itotal_closed itotal_closed 0 0 nmos_lvt nfin=2 l=20n
nic_closed icmp_closed icmp_closed 0 0 nmos_lvt nfin=2 l=20n
nie_closed irest_closed irest_closed 0 0 nmos_lvt nfin=4 l=80n
xreg_closed vdd_closed 0 vctrl vreg en ireg_closed regulator
rring vreg ring_src {rload} noisy=0
vring ring_src 0 {vload}
cring vreg 0 {cring}
cw_vreg vreg 0 {cwire}

* Loop broken at the divider input, closed for DC through the inductor
vdd_open vdd_open 0 {vdd}
vctrl_open vctrl_open 0 {vctrl_set}
xbias_open vdd_bias 0 en t0 t1 t2 0 0 0 vdd_bias itotal_open ireg_open icmp_open irest_open vlo_open vhi_open bias
nit_open itotal_open itotal_open 0 0 nmos_lvt nfin=2 l=20n
nic_open icmp_open icmp_open 0 0 nmos_lvt nfin=2 l=20n
nie_open irest_open irest_open 0 0 nmos_lvt nfin=4 l=80n
xreg_open vdd_open 0 vctrl_open vreg_open en ireg_open vfb_in regulator_open
rring_open vreg_open ring_open {rload} noisy=0
vring_open ring_open 0 {vload}
cring_open vreg_open 0 {cring}
lbreak vreg_open vfb_in 1g
cinject inject vfb_in 1
vinject inject 0 dc 0 ac 1

* Full drive at the top band's current
vdd_drop vdd_drop 0 {vdd}
vctrl_drop vctrl_drop 0 {vctrl_high}
xbias_drop vdd_bias 0 en t0 t1 t2 0 0 0 vdd_bias itotal_drop ireg_drop icmp_drop irest_drop vlo_drop vhi_drop bias
nit_drop itotal_drop itotal_drop 0 0 nmos_lvt nfin=2 l=20n
nic_drop icmp_drop icmp_drop 0 0 nmos_lvt nfin=2 l=20n
nie_drop irest_drop irest_drop 0 0 nmos_lvt nfin=4 l=80n
xreg_drop vdd_drop 0 vctrl_drop vreg_drop en ireg_drop regulator
iring_drop vreg_drop 0 {iload}

* Powered down with the bias running
vdd_down vdd_down 0 {vdd}
vctrl_down vctrl_down 0 {vctrl_set}
xbias_down vdd_bias 0 en t0 t1 t2 0 0 0 vdd_bias itotal_down ireg_down icmp_down irest_down vlo_down vhi_down bias
nit_down itotal_down itotal_down 0 0 nmos_lvt nfin=2 l=20n
nic_down icmp_down icmp_down 0 0 nmos_lvt nfin=2 l=20n
nie_down irest_down irest_down 0 0 nmos_lvt nfin=4 l=80n
xreg_down vdd_down 0 vctrl_down vreg_down off ireg_down regulator
rring_down vreg_down 0 {vlock_ring/iring_lock}

.control
op
let vreg_v = v(vreg)
let vreg_drop_v = v(vreg_drop)
let vreg_down_v = v(vreg_down)
let supply_a = -i(vdd_closed)
let load_a = i(vring)
let down_supply_a = -i(vdd_down)
print vreg_v vreg_drop_v vreg_down_v supply_a load_a down_supply_a
ac dec 40 1meg 20g
set wr_singlescale
set wr_vecnames
wrdata regulator_ac.txt v(vreg) v(vreg_open) v(vfb_in)
noise v(vreg) vctrl_src dec 20 10k 1g
setplot noise1
wrdata regulator_noise.txt onoise_spectrum
.endc
.end
