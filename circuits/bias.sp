* Resistor-referenced bias and DAC references
.subckt bias vdd vss en t0 t1 t2 itotal ireg icmp vlo vhi

* Reference core
* The loop sets the string voltage at the top node equal to the gate voltage of Nref.
* Nref runs near its zero-temperature-coefficient point, so the current is that voltage
* over the string resistance and the taps hold across corners and supply.
Npdio gate gate vdd vdd pmos_lvt l=80n nfin=10 ; master, 8.8 uA at 0.88 uA a fin, long for output resistance
Nptop top gate vdd vdd pmos_lvt l=80n nfin=10 ; feeds the string, same drain level as Pref
Npref sense gate vdd vdd pmos_lvt l=80n nfin=10 ; feeds Nref
Nref sense top vss vss nmos_rvt l=20n nfin=2 ; gate near 0.39 V at 8.8 uA, close to its ZTC point
Namp gate sense foot vss nmos_rvt l=40n nfin=4 ; rvt puts sense level with top, so Ptop and Pref track with vdd
Nen foot en vss vss nmos_lvt l=20n nfin=4 ; opens the loop while en is low
Npoff gate en vdd vdd pmos_lvt l=20n nfin=2 ; holds every mirror off while en is low
Cc sense vss {200f*cscale}
Cg gate vdd {50f*cscale}

* Start-up
Npkick kick top en vdd pmos_sram l=40n nfin=1 ; weak, lifts kick only while top is near 0 V
Nsense kick top vss vss nmos_lvt l=20n nfin=2 ; pulls kick low once the string carries current
Nstart gate kick vss vss nmos_lvt l=20n nfin=1 ; draws the master down from the zero-current state

* Reference string
Rhi top vhi {4.18k*rscale}
Rmid vhi vlo {5.29k*rscale}
Rlo vlo vss {34.83k*rscale}

* Current outputs
Npbase itotal gate vdd vdd pmos_lvt l=80n nfin=35 ; 30.8 uA at code 0, one fin over 17 x 2 for the diode load
* Each trim leg takes the mirror gate through a pass device, and a high resistance
* turns it off when its bit is low. No switch sits in the output path, so itotal
* keeps its headroom into the consumer's diode.
Nptrim0 itotal tg0 vdd vdd pmos_lvt l=80n nfin=4 ; 3.5 uA, 8 % of the mid-code current
Nstrim0 gate t0 tg0 vss nmos_lvt l=20n nfin=1 ; passes the mirror gate, no dc current
Rtrim0 tg0 vdd {10meg*rscale}
Nptrim1 itotal tg1 vdd vdd pmos_lvt l=80n nfin=8 ; 7.0 uA
Nstrim1 gate t1 tg1 vss nmos_lvt l=20n nfin=1 ; as Nstrim0
Rtrim1 tg1 vdd {10meg*rscale}
Nptrim2 itotal tg2 vdd vdd pmos_lvt l=80n nfin=16 ; 14.1 uA, code 4 gives 44 uA
Nstrim2 gate t2 tg2 vss nmos_lvt l=20n nfin=1 ; as Nstrim0
Rtrim2 tg2 vdd {10meg*rscale}
Npreg ireg gate vdd vdd pmos_lvt l=80n nfin=22 ; 19.4 uA for the regulator
Npcmp icmp gate vdd vdd pmos_lvt l=80n nfin=2 ; 1.8 uA for the comparator

* Wire load
Cw_gate gate vss {cwire}
Cw_top top vss {cwire}
Cw_sense sense vss {cwire}
Cw_foot foot vss {cwire}
Cw_kick kick vss {cwire}
Cw_tg0 tg0 vss {cwire}
Cw_tg1 tg1 vss {cwire}
Cw_tg2 tg2 vss {cwire}
.ends
