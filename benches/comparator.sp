* comparator testbench
.include header.spice
.include cells.spice

.param cm=0.35 dv=0.25m period=4n cpin={72p*cscale} cnin={640f*cscale}
.param late=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock through 200 ohm with 30 ps edges
Vclk clksrc 0 pulse(0 {vdd} {period/2} 30p 30p {period/2-30p} {period})
Rclk clksrc clk 200

* c1 and vdac held through 1 Mohm so that kickback stays on their own capacitance
Vinp inpsrc 0 {cm+dv/2}
Rinp inpsrc inp 1meg
Cinp inp 0 {cpin}
Vinn innsrc 0 {cm-dv/2}
Rinn innsrc inn 1meg
Cinn inn 0 {cnin}

Xcmp vdd vss clk inp inn out comparator
Cout out 0 2f
Bsplit split 0 v=abs(v(xcmp.on)-v(xcmp.op))
Bcommon common 0 v=(v(xcmp.on)+v(xcmp.op))/2

.options method=trap
.tran 1p {3*period}

* decisions at the second and third rising edges
.meas tran out2 find v(out) at={1.5*period+period/2-0.1n}
.meas tran out3 find v(out) at={2.5*period+period/2-0.1n}
.meas tran tdecide trig v(clk) val={vdd/2} td={1.5*period-0.2n} rise=1 targ v(split) val={vdd/2} td={1.5*period-0.2n} rise=1
* integration ends when the outputs have fallen by about a PMOS threshold
.meas tran tint trig v(clk) val={vdd/2} td={1.5*period-0.2n} rise=1 targ v(common) val={vdd-0.2} td={1.5*period-0.2n} fall=1

* kickback, one whole cycle and peak within the decision
.meas tran inp_start find v(inp) at={1.5*period-10p}
.meas tran inp_end find v(inp) at={2.5*period-10p}
.meas tran inn_start find v(inn) at={1.5*period-10p}
.meas tran inn_end find v(inn) at={2.5*period-10p}
.meas tran inp_max max v(inp) from={1.5*period} to={2.5*period}
.meas tran inp_min min v(inp) from={1.5*period} to={2.5*period}
.meas tran inn_max max v(inn) from={1.5*period} to={2.5*period}
.meas tran inn_min min v(inn) from={1.5*period} to={2.5*period}
.meas tran inn_decide find v(inn) at={1.5*period+0.3n}
.meas tran inp_decide find v(inp) at={1.5*period+0.3n}
.meas tran clk_charge integ i(vclk) from={1.5*period-20p} to={1.5*period+0.3n}
.meas tran supply avg i(vdd) from={period/2} to={2.5*period}
.end
