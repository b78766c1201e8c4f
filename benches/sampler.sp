* sampler charge against phase error
.include header.spice
.include cells.spice
.param iss_bench=15u vctrl_bench=0.35 slip=1.25e-3 start=70p cycles=29

* ring stand-in, slipping by slip*4 ns per reference cycle
* A sine flattened by tanh keeps the ring's 0 to 0.45 V swing and gives the 16 mV/ps
* differential slope that the ring has at its crossing, which a plain sine of that swing
* cannot (11.3 mV/ps).
.param fring={4g*(1+slip)} amp=0.225 sharp=1.165
.param phase={6.283185307*(1-fring*(1.048n+start))}
Bp ringp vss v=0.225+amp*tanh(sharp*sin(6.283185307*fring*time+phase))/tanh(sharp)
Bn ringn vss v=0.225-amp*tanh(sharp*sin(6.283185307*fring*time+phase))/tanh(sharp)
Rp ringp in_p 200
Rn ringn in_n 200

* reference through its source resistance
Vref refsrc vss pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Rref refsrc ref 200

* supplies, bias and held control voltage
Vdd vdd vss {vdd}
Vss vss 0 0
Ven en vss {vdd}
Vhold hold vss 0
Iiss iss vss {iss_bench}
Vctrl vctrl vss {vctrl_bench}

Xrefbuf vdd vss en ref ref_clk ref_s ref_sb ref_d pulse refbuf
Xsampler vdd vss in_p in_n ref_s ref_sb pulse iss hold vctrl sampler
Cclk ref_clk vss 2f
Cref_d ref_d vss 2f

.options method=trap
.tran 1p {1n+cycles*4n} 0 3p
.control
run
let charge = integ(i(vctrl))
let diff = v(in_p) - v(in_n)
set filetype=ascii
write sampler.raw charge diff v(ref_s) v(pulse)
.endc
.end
