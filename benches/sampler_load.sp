* sampler load on the ring at 4 GHz
.include header.spice
.include cells.spice
.param ref_s_level={vdd}

* ring nodes at their crossing level
Vinp in_p vss dc 0.225 ac 1
Vinn in_n vss dc 0.225

* static clocks, supplies and bias
Vdd vdd vss {vdd}
Vss vss 0 0
Vs ref_s vss {ref_s_level}
Vsb ref_sb vss {vdd-ref_s_level}
Vpulse pulse vss 0
Vhold hold vss 0
Iiss iss vss 15u
Vctrl vctrl vss 0.35

Xsampler vdd vss in_p in_n ref_s ref_sb pulse iss hold vctrl sampler

.ac lin 1 4g 4g
.control
run
let load_ff = -imag(i(vinp)) / (2 * pi * 4e9) * 1e15
print load_ff
.endc
.end
