.subckt clk_div cp cn en i ib q qb vdd vss

* clock bias near vdd/2, removed when disabled
Xen en enb vdd vss inv nf=1
Npb vtop enb vdd vdd pmos_lvt l=21n nfin=8 $ switch, drops about 40 mV at 90 uA
Rbt vtop vb {3.5k*rfactor}
Rbb vb vss {4.5k*rfactor}
Cb vb vss {10f*cfactor}

* clock coupling
Ccp cp gp {30f*cfactor}
Ccn cn gn {30f*cfactor}
Rgp gp vb {2k*rfactor}
Rgn gn vb {2k*rfactor}

* master, tracks while gp is high
Rmp vdd i {1200*rfactor}
Rmn vdd ib {1200*rfactor}
Nmd1 ib qb sm vss nmos_lvt l=21n nfin=16 $ steers the latch current with 0.3 V of input
Nmd2 i q sm vss nmos_lvt l=21n nfin=16 $ steers the latch current with 0.3 V of input
Nmh1 ib i hm vss nmos_lvt l=21n nfin=16 $ loop gain above 1 at 10 uA per fin
Nmh2 i ib hm vss nmos_lvt l=21n nfin=16 $ loop gain above 1 at 10 uA per fin
Nmc1 sm gp vss vss nmos_lvt l=21n nfin=32 $ 0.3 mA at the clock peak, no tail below
Nmc2 hm gn vss vss nmos_lvt l=21n nfin=32 $ 0.3 mA at the clock peak, no tail below

* slave, tracks while gn is high
Rsp vdd q {1200*rfactor}
Rsn vdd qb {1200*rfactor}
Nsd1 qb i ss vss nmos_lvt l=21n nfin=16 $ steers the latch current with 0.3 V of input
Nsd2 q ib ss vss nmos_lvt l=21n nfin=16 $ steers the latch current with 0.3 V of input
Nsh1 qb q hs vss nmos_lvt l=21n nfin=16 $ loop gain above 1 at 10 uA per fin
Nsh2 q qb hs vss nmos_lvt l=21n nfin=16 $ loop gain above 1 at 10 uA per fin
Nsc1 ss gn vss vss nmos_lvt l=21n nfin=32 $ 0.3 mA at the clock peak, no tail below
Nsc2 hs gp vss vss nmos_lvt l=21n nfin=32 $ 0.3 mA at the clock peak, no tail below

Cw_enb enb vss {cwire}
Cw_vtop vtop vss {cwire}
Cw_vb vb vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_sm sm vss {cwire}
Cw_hm hm vss {cwire}
Cw_ss ss vss {cwire}
Cw_hs hs vss {cwire}
.ends
