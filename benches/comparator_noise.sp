* comparator input pair noise at the start of integration
.include header.spice
.include cells.spice

.param cm=0.35

* tail and pair taken from the comparator, clk high and the drains held at vdd
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 {vdd}
Vinp inp 0 dc {cm} ac 1
Vinn inn 0 {cm}
.include pair.spice
Vdp vdd xp 0
Vdn vdd xn 0
Hp dp 0 Vdp 1
Hn dn 0 Vdn 1

.noise v(dp,dn) Vinp dec 20 1meg 100g
.control
run
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
op
echo pair_current = $&i(vdp)
* input capacitance of inp during integration
ac lin 1 1g 1g
let cin = -imag(i(vinp))/(2*pi*1e9)
echo input_capacitance = $&cin
.endc
.end
