* filter testbench
.include header.spice
.include cells.spice

.param c1start=0.34 vctrlstandby=0 r1={1.5k*rscale} c1total={72p*cscale}

Vdd vdd 0 {vdd}
Vss vss 0 0
Visolate isolatesrc 0 0
Risolate isolatesrc isolate 200

* on-resistance: c1 swept, vctrl 1 mV above it
Vc1 c1a 0 0.35
Vstep vctrla c1a 1m
Xon vdd vss vctrla c1a isolate filter

* standby drift: c1 preset then left on its own capacitor, vctrl held
Vpreset preset 0 {c1start}
Spreset preset c1b presetgate 0 switch_model
Vpresetgate presetgate 0 pwl(0 1 1n 1 1.01n 0)
Vstandby vctrlb 0 {vctrlstandby}
Vopen openb 0 {vdd}
Xstandby vdd vss vctrlb c1b openb filter
Vleak c1d 0 {c1start}
Xleak vdd vss vctrlb c1d openb filter

* charge injection: vctrl held through 1 Mohm, isolate opened at 20 ns and closed at 120 ns
Vhold holdsrc 0 {c1start}
Rhold holdsrc vctrlc 1meg
Vtoggle togglesrc 0 pwl(0 0 20n 0 20.03n {vdd} 120n {vdd} 120.03n 0)
Rtoggle togglesrc isolatec 200
Xinject vdd vss vctrlc c1c isolatec filter

* impedance at vctrl in lock: c1 at its lock level through a 1 H choke, isolate low
Vlockbias lockbias 0 {c1start}
Lchoke lockbias vctrld 1
Iac 0 vctrld dc 0 ac 1
Vsense vctrld vctrle 0
Vclosed closed 0 0
Xac vdd vss vctrle c1e closed filter

.model switch_model sw(vt=0.5 vh=0 ron=100 roff=1e15)
.options method=trap

.control
* on-resistance against c1
dc Vc1 0.15 0.55 0.01
wrdata ron.txt abs(i(vstep))

* leakage with c1 held and vctrl at its standby level
op
echo leak_current = $&i(vleak)

* standby drift over 100 us
tran 10n 100u 0 100n
meas tran c1_start find v(c1b) at=2n
meas tran c1_end find v(c1b) at=100u

* charge injection
tran 1p 200n
meas tran c1_before find v(c1c) at=19n
meas tran c1_open find v(c1c) at=100n
meas tran c1_closed find v(c1c) at=200n
meas tran isolate_charge integ i(vtoggle) from=19.9n to=21n

* impedance from 1 to 100 MHz
ac dec 200 1meg 100meg
let impedance = v(vctrle) / i(vsense)
let zreal = real(impedance)
let zimag = imag(impedance)
set wr_singlescale
wrdata impedance.txt zreal zimag
.endc
.end
