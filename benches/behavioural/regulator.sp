* regulator, behavioural
* Single pole at beh_freg from vctrl to vreg, gain beh_greg.
.subckt regulator vdd vss vctrl vreg en ibias
Vsense ibias vss 0
Ereg target vss vctrl vss {beh_greg}
Rpole target vreg {1/(6.283185*beh_freg*1p)}
Cpole vreg vss 1p
.ends regulator
