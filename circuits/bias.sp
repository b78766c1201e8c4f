* Resistor-referenced bias and DAC references
.subckt bias vdd vss en t0 t1 t2 boost w0 w1 w2 itotal ireg icmp irest vlo vhi

* Reference core
* The loop sets the string voltage at the top node equal to the gate voltage of Nref.
* Nref runs near its zero-temperature-coefficient point, so the current is that voltage
* over the string resistance and the taps hold across corners and supply.
Npdio gate gate vdd vdd pmos_lvt l=80n nfin=10 ; master, 8.8 uA at 0.88 uA a fin, long for output resistance
Nptop head gate vdd vdd pmos_lvt l=80n nfin=10 ; feeds the string from its head, 0.46 V at tt
Npref mirror_drain gate vdd vdd pmos_lvt l=80n nfin=10 ; feeds Nref
* Rpref lifts Npref's drain by the string's drop above top, so Npref and Nptop keep equal
* drain voltages at every corner and the string current is what it was with top as the head.
Rpref mirror_drain sense {6.83k*rscale}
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
* Nref's gate sits on the tap that the old three-resistor string had at its top, so the current and
* window 4 (low4 34.83k and high4 40.12k above vss) stay as they were. The string goes on above
* that tap to reach the upper windows. Every window spans 5.29k. The windows step by 2.89k (26 mV)
* below window 4 and by 3.67k (33 mV) above it, because window 4 sits low in the 0.22 to 0.44 V
* range that the eight must cover at ss_hot and ff_cold.
Rs0 low0 vss {23.27k*rscale}
Rs1 low1 low0 {2.89k*rscale}
Rs2 high0 low1 {2.40k*rscale}
Rs3 low2 high0 {0.49k*rscale}
Rs4 high1 low2 {2.40k*rscale}
Rs5 low3 high1 {0.49k*rscale}
Rs6 high2 low3 {2.40k*rscale}
Rs7 low4 high2 {0.49k*rscale}
Rs8 high3 low4 {2.40k*rscale}
Rs9 low5 high3 {1.27k*rscale}
Rs10 high4 low5 {1.62k*rscale}
Rs11 low6 high4 {2.05k*rscale}
Rs12 high5 low6 {1.62k*rscale}
Rs13 top high5 {0.51k*rscale}
Rs14 low7 top {1.54k*rscale}
Rs15 high6 low7 {1.62k*rscale}
Rs16 head high6 {3.67k*rscale}

* Window decode
Niw0p w0_b w0 vdd vdd pmos_lvt l=20n nfin=1 ; minimum, static logic
Niw0n w0_b w0 vss vss nmos_lvt l=20n nfin=1 ; minimum
Niw1p w1_b w1 vdd vdd pmos_lvt l=20n nfin=1 ; as Niw0p
Niw1n w1_b w1 vss vss nmos_lvt l=20n nfin=1 ; as Niw0n
Niw2p w2_b w2 vdd vdd pmos_lvt l=20n nfin=1 ; as Niw0p
Niw2n w2_b w2 vss vss nmos_lvt l=20n nfin=1 ; as Niw0n

* Window select, one pair of transmission gates a window
* window 0
Nd0p0 select0_b w0_b vdd vdd pmos_lvt l=20n nfin=1 ; minimum, NAND3 pull-up
Nd0p1 select0_b w1_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd0p2 select0_b w2_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd0n0 select0_b w0_b stack0a vss nmos_lvt l=20n nfin=1 ; minimum, NAND3 stack
Nd0n1 stack0a w1_b stack0b vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd0n2 stack0b w2_b vss vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd0ip select0 select0_b vdd vdd pmos_lvt l=20n nfin=1 ; minimum, drives four switch gates
Nd0in select0 select0_b vss vss nmos_lvt l=20n nfin=1 ; minimum
Ng0ln vlo select0 low0 vss nmos_lvt l=20n nfin=2 ; tap to vlo, lvt keeps the off switches' leakage off the bus
Ng0lp vlo select0_b low0 vdd pmos_lvt l=20n nfin=2 ; PMOS half, carries the upper taps
Ng0hn vhi select0 high0 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng0hp vhi select0_b high0 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
* window 1
Nd1p0 select1_b w0 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd1p1 select1_b w1_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd1p2 select1_b w2_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd1n0 select1_b w0 stack1a vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd1n1 stack1a w1_b stack1b vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd1n2 stack1b w2_b vss vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd1ip select1 select1_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0ip
Nd1in select1 select1_b vss vss nmos_lvt l=20n nfin=1 ; as Nd0in
Ng1ln vlo select1 low1 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng1lp vlo select1_b low1 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
Ng1hn vhi select1 high1 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng1hp vhi select1_b high1 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
* window 2
Nd2p0 select2_b w0_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd2p1 select2_b w1 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd2p2 select2_b w2_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd2n0 select2_b w0_b stack2a vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd2n1 stack2a w1 stack2b vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd2n2 stack2b w2_b vss vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd2ip select2 select2_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0ip
Nd2in select2 select2_b vss vss nmos_lvt l=20n nfin=1 ; as Nd0in
Ng2ln vlo select2 low2 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng2lp vlo select2_b low2 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
Ng2hn vhi select2 high2 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng2hp vhi select2_b high2 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
* window 3
Nd3p0 select3_b w0 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd3p1 select3_b w1 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd3p2 select3_b w2_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd3n0 select3_b w0 stack3a vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd3n1 stack3a w1 stack3b vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd3n2 stack3b w2_b vss vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd3ip select3 select3_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0ip
Nd3in select3 select3_b vss vss nmos_lvt l=20n nfin=1 ; as Nd0in
Ng3ln vlo select3 low3 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng3lp vlo select3_b low3 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
Ng3hn vhi select3 high3 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng3hp vhi select3_b high3 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
* window 4
Nd4p0 select4_b w0_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd4p1 select4_b w1_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd4p2 select4_b w2 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd4n0 select4_b w0_b stack4a vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd4n1 stack4a w1_b stack4b vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd4n2 stack4b w2 vss vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd4ip select4 select4_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0ip
Nd4in select4 select4_b vss vss nmos_lvt l=20n nfin=1 ; as Nd0in
Ng4ln vlo select4 low4 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng4lp vlo select4_b low4 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
Ng4hn vhi select4 high4 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng4hp vhi select4_b high4 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
* window 5
Nd5p0 select5_b w0 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd5p1 select5_b w1_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd5p2 select5_b w2 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd5n0 select5_b w0 stack5a vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd5n1 stack5a w1_b stack5b vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd5n2 stack5b w2 vss vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd5ip select5 select5_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0ip
Nd5in select5 select5_b vss vss nmos_lvt l=20n nfin=1 ; as Nd0in
Ng5ln vlo select5 low5 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng5lp vlo select5_b low5 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
Ng5hn vhi select5 high5 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng5hp vhi select5_b high5 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
* window 6
Nd6p0 select6_b w0_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd6p1 select6_b w1 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd6p2 select6_b w2 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd6n0 select6_b w0_b stack6a vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd6n1 stack6a w1 stack6b vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd6n2 stack6b w2 vss vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd6ip select6 select6_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0ip
Nd6in select6 select6_b vss vss nmos_lvt l=20n nfin=1 ; as Nd0in
Ng6ln vlo select6 low6 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng6lp vlo select6_b low6 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
Ng6hn vhi select6 high6 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng6hp vhi select6_b high6 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
* window 7
Nd7p0 select7_b w0 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd7p1 select7_b w1 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd7p2 select7_b w2 vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0p0
Nd7n0 select7_b w0 stack7a vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd7n1 stack7a w1 stack7b vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd7n2 stack7b w2 vss vss nmos_lvt l=20n nfin=1 ; as Nd0n0
Nd7ip select7 select7_b vdd vdd pmos_lvt l=20n nfin=1 ; as Nd0ip
Nd7in select7 select7_b vss vss nmos_lvt l=20n nfin=1 ; as Nd0in
Ng7ln vlo select7 low7 vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng7lp vlo select7_b low7 vdd pmos_lvt l=20n nfin=2 ; as Ng0lp
Ng7hn vhi select7 head vss nmos_lvt l=20n nfin=2 ; as Ng0ln
Ng7hp vhi select7_b head vdd pmos_lvt l=20n nfin=2 ; as Ng0lp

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
Nprest irest gate vdd vdd pmos_lvt l=80n nfin=4 ; 3.7 uA for the pump's restore path, on whenever en is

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
Cw_head head vss {cwire}
Cw_mirror_drain mirror_drain vss {cwire}
Cw_low0 low0 vss {cwire}
Cw_low1 low1 vss {cwire}
Cw_low2 low2 vss {cwire}
Cw_low3 low3 vss {cwire}
Cw_low4 low4 vss {cwire}
Cw_low5 low5 vss {cwire}
Cw_low6 low6 vss {cwire}
Cw_low7 low7 vss {cwire}
Cw_high0 high0 vss {cwire}
Cw_high1 high1 vss {cwire}
Cw_high2 high2 vss {cwire}
Cw_high3 high3 vss {cwire}
Cw_high4 high4 vss {cwire}
Cw_high5 high5 vss {cwire}
Cw_high6 high6 vss {cwire}
Cw_w0_b w0_b vss {cwire}
Cw_w1_b w1_b vss {cwire}
Cw_w2_b w2_b vss {cwire}
Cw_select0 select0 vss {cwire}
Cw_select1 select1 vss {cwire}
Cw_select2 select2 vss {cwire}
Cw_select3 select3 vss {cwire}
Cw_select4 select4 vss {cwire}
Cw_select5 select5 vss {cwire}
Cw_select6 select6 vss {cwire}
Cw_select7 select7 vss {cwire}
Cw_select0_b select0_b vss {cwire}
Cw_select1_b select1_b vss {cwire}
Cw_select2_b select2_b vss {cwire}
Cw_select3_b select3_b vss {cwire}
Cw_select4_b select4_b vss {cwire}
Cw_select5_b select5_b vss {cwire}
Cw_select6_b select6_b vss {cwire}
Cw_select7_b select7_b vss {cwire}
Cw_stack0a stack0a vss {cwire}
Cw_stack1a stack1a vss {cwire}
Cw_stack2a stack2a vss {cwire}
Cw_stack3a stack3a vss {cwire}
Cw_stack4a stack4a vss {cwire}
Cw_stack5a stack5a vss {cwire}
Cw_stack6a stack6a vss {cwire}
Cw_stack7a stack7a vss {cwire}
Cw_stack0b stack0b vss {cwire}
Cw_stack1b stack1b vss {cwire}
Cw_stack2b stack2b vss {cwire}
Cw_stack3b stack3b vss {cwire}
Cw_stack4b stack4b vss {cwire}
Cw_stack5b stack5b vss {cwire}
Cw_stack6b stack6b vss {cwire}
Cw_stack7b stack7b vss {cwire}
.ends
