* Resistor-referenced bias and DAC references
.subckt bias vdd vss en t0 t1 t2 boost itotal ireg icmp vlo vhi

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
* The kick is fed from vdd, so its current shows in the supply. Nsten opens the pull-down while
* en is low, because Npoff then holds gate at vdd and the two would fight.
Npkick kick top vdd vdd pmos_sram l=40n nfin=1 ; weak, lifts kick only while top is near 0 V
Nsense kick top vss vss nmos_lvt l=20n nfin=2 ; pulls kick low once the string carries current
Nstart gate kick stsrc vss nmos_lvt l=20n nfin=1 ; draws the master down from the zero-current state
Nsten stsrc en vss vss nmos_lvt l=20n nfin=2 ; no start-up current while disabled

* Reference string
Rhi top vhi {4.18k*rscale}
Rmid vhi vlo {5.29k*rscale}
Rlo vlo vss {34.83k*rscale}

* Current outputs
* About 0.92 uA a fin into the consumer. Legs of 2, 5 and 10 fins on an 8-fin base give 8 to 25
* fins, 0.48 to 1.52 of the 15.2 uA mid-code current, in alternate steps of 2 and 3 fins. Each trim leg takes the mirror gate
* through a pass device, and a high resistance turns it off when its bit is low. No switch sits in
* the output path, so itotal keeps its headroom into the consumer's diode.
Npbase itotal gate vdd vdd pmos_lvt l=80n nfin=8 ; 7.4 uA at code 0, half the nominal
Nptrim0 itotal tg0 vdd vdd pmos_lvt l=80n nfin=2 ; 1.8 uA, two fins
Nstrim0 gate t0 tg0 vss nmos_lvt l=20n nfin=1 ; passes the mirror gate, no dc current
Rtrim0 tg0 vdd {10meg*rscale}
Nptrim1 itotal tg1 vdd vdd pmos_lvt l=80n nfin=5 ; 4.6 uA, five fins
Nstrim1 gate t1 tg1 vss nmos_lvt l=20n nfin=1 ; as Nstrim0
Rtrim1 tg1 vdd {10meg*rscale}
Nptrim2 itotal tg2 vdd vdd pmos_lvt l=80n nfin=10 ; 9.2 uA, ten fins
Nstrim2 gate t2 tg2 vss nmos_lvt l=20n nfin=1 ; as Nstrim0
Rtrim2 tg2 vdd {10meg*rscale}

* Boost copy
* A second set of the same legs hangs off gb, which boost connects to the mirror gate, so the
* output doubles at every code.
Nsboost gate boost gb vss nmos_lvt l=20n nfin=1 ; passes the mirror gate, no dc current
Rboost gb vdd {10meg*rscale}
Npbbase itotal gb vdd vdd pmos_lvt l=80n nfin=8 ; copy of Npbase
Npbtrim0 itotal gb0 vdd vdd pmos_lvt l=80n nfin=2 ; copy of Nptrim0
Nsbtrim0 gb t0 gb0 vss nmos_lvt l=20n nfin=1 ; as Nstrim0
Rbtrim0 gb0 vdd {10meg*rscale}
Npbtrim1 itotal gb1 vdd vdd pmos_lvt l=80n nfin=5 ; copy of Nptrim1
Nsbtrim1 gb t1 gb1 vss nmos_lvt l=20n nfin=1 ; as Nstrim0
Rbtrim1 gb1 vdd {10meg*rscale}
Npbtrim2 itotal gb2 vdd vdd pmos_lvt l=80n nfin=10 ; copy of Nptrim2
Nsbtrim2 gb t2 gb2 vss nmos_lvt l=20n nfin=1 ; as Nstrim0
Rbtrim2 gb2 vdd {10meg*rscale}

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
Cw_stsrc stsrc vss {cwire}
Cw_gb gb vss {cwire}
Cw_gb0 gb0 vss {cwire}
Cw_gb1 gb1 vss {cwire}
Cw_gb2 gb2 vss {cwire}
.ends
