* outbuf: ring clock restore and output drivers
.subckt outbuf vdd vss vreg in_p in_n en clk_p clk_n

* restore the ring swing
Cc_p in_p gp {8f*cscale}
Cc_n in_n gn {8f*cscale}
Rf_p ap gp {500k*rscale}
Rf_n an gn {500k*rscale}
Nmip ap gp vss vss nmos_lvt l=20n nfin=1 ; one fin keeps the ring node load near 0.4 fF
Npip ap gp vdd vdd pmos_lvt l=20n nfin=1 ; matches the nmos so the self-bias sits near vdd/2
Nmin an gn vss vss nmos_lvt l=20n nfin=1 ; same as the in_p side for equal ring loads
Npin an gn vdd vdd pmos_lvt l=20n nfin=1 ; same as the in_p side for equal ring loads

* park the first stage with en low
* Pulling the gate high leaves only the leak of Rf (about 1.4 uA a side) instead of the self-bias crowbar.
Npep gp en vdd vdd pmos_lvt l=20n nfin=1 ; minimum, it only holds a node
Npen gn en vdd vdd pmos_lvt l=20n nfin=1 ; minimum, it only holds a node

* taper
Nmbp bp ap vss vss nmos_lvt l=20n nfin=2 ; fanout of two into the driver
Npbp bp ap vdd vdd pmos_lvt l=20n nfin=2 ; fanout of two into the driver
Nmbn bn an vss vss nmos_lvt l=20n nfin=2 ; fanout of two into the driver
Npbn bn an vdd vdd pmos_lvt l=20n nfin=2 ; fanout of two into the driver

* drivers, clk_p follows in_p
Nmdp clk_p bn vss vss nmos_lvt l=20n nfin=4 ; drives 10 fF in about 25 ps
Npdp clk_p bn vdd vdd pmos_lvt l=20n nfin=4 ; drives 10 fF in about 25 ps
Nmdn clk_n bp vss vss nmos_lvt l=20n nfin=4 ; drives 10 fF in about 25 ps
Npdn clk_n bp vdd vdd pmos_lvt l=20n nfin=4 ; drives 10 fF in about 25 ps

* cross-coupled pull-downs, idle when both outputs rest low
Nmxp clk_p clk_n vss vss nmos_lvt l=20n nfin=1 ; a quarter of the driver, aligns the crossings
Nmxn clk_n clk_p vss vss nmos_lvt l=20n nfin=1 ; a quarter of the driver, aligns the crossings

* wire loads
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
.ends
