.subckt clk_div cp cn en i ib q qb vdd vss

* cml to cmos, each side ac coupled onto an inverter biased at its own threshold
Xen en enb vdd vss inv nf=1
Ccp cp xp {20f*cfactor}
Ccn cn xn {20f*cfactor}
Rfp yp xp {20k*rfactor}
Rfn yn xn {20k*rfactor}
* in idle ck is parked low and ckb high, so the slave alone is open and nothing runs round the loop
Nxp xp enb vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ parks one input low against Rfp, no crowbar current
Nxn xn en vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ parks the other input high against Rfn, no crowbar current
Nxpd xp vdd vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ off, matches the load on xn
Nxnd xn vss vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ off, matches the load on xp
Xap xp yp vdd vss inv nf=3
Xan xn yn vdd vss inv nf=3
Xbp yp ck vdd vss inv nf=4
Xbn yn ckb vdd vss inv nf=4
Xkp ck ckb vdd vss inv nf=1
Xkn ckb ck vdd vss inv nf=1

* master, transparent while ck is high: i takes qb
Nm1n q ck ma vss nmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ pass gate overdrives a one-fin keeper
Nm1p q ckb ma vdd pmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ pass gate overdrives a one-fin keeper
Nm2n qb ck mb vss nmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ pass gate overdrives a one-fin keeper
Nm2p qb ckb mb vdd pmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ pass gate overdrives a one-fin keeper
Xmk1 ma mb vdd vss inv nf=1
Xmk2 mb ma vdd vss inv nf=1
Xmo1 ma i vdd vss inv nf=3
Xmo2 mb ib vdd vss inv nf=3

* slave, transparent while ck is low: q takes i
Ns1n ib ckb sa vss nmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ pass gate overdrives a one-fin keeper
Ns1p ib ck sa vdd pmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ pass gate overdrives a one-fin keeper
Ns2n i ckb sb vss nmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ pass gate overdrives a one-fin keeper
Ns2p i ck sb vdd pmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ pass gate overdrives a one-fin keeper
Xsk1 sa sb vdd vss inv nf=1
Xsk2 sb sa vdd vss inv nf=1
Xso1 sa q vdd vss inv nf=3
Xso2 sb qb vdd vss inv nf=3

Cw_enb enb vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_ck ck vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ma ma vss {cwire}
Cw_mb mb vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
.ends
