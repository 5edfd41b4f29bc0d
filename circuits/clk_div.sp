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
Nnap yp xp vss vss nmos_slvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ slvt for gain at ss_cold; self-biased, so its own offset cancels
Npap yp xp vdd vdd pmos_slvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ slvt for gain at ss_cold; self-biased, so its own offset cancels
Nnan yn xn vss vss nmos_slvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ slvt for gain at ss_cold; self-biased, so its own offset cancels
Npan yn xn vdd vdd pmos_slvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ slvt for gain at ss_cold; self-biased, so its own offset cancels
* every stage from here to the spine is at least twice the minimum, because the threshold offsets of the
* keepers, the latch outputs and clk_cmos's input inverters set most of the phases' spacing error
Xbp yp ck vdd vss inv nf=12
Xbn yn ckb vdd vss inv nf=12
Xkp ck ckb vdd vss inv nf=2
Xkn ckb ck vdd vss inv nf=2

* master, transparent while ck is high: i takes qb
Nm1n q ck ma vss nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ pass gate overdrives a two-fin keeper
Nm1p q ckb ma vdd pmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ pass gate overdrives a two-fin keeper
Nm2n qb ck mb vss nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ pass gate overdrives a two-fin keeper
Nm2p qb ckb mb vdd pmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ pass gate overdrives a two-fin keeper
Xmk1 ma mb vdd vss inv nf=2
Xmk2 mb ma vdd vss inv nf=2
Xmo1 ma i vdd vss inv nf=6
Xmo2 mb ib vdd vss inv nf=6

* slave, transparent while ck is low: q takes i
Ns1n ib ckb sa vss nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ pass gate overdrives a two-fin keeper
Ns1p ib ck sa vdd pmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ pass gate overdrives a two-fin keeper
Ns2n i ckb sb vss nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ pass gate overdrives a two-fin keeper
Ns2p i ck sb vdd pmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ pass gate overdrives a two-fin keeper
Xsk1 sa sb vdd vss inv nf=2
Xsk2 sb sa vdd vss inv nf=2
Xso1 sa q vdd vss inv nf=6
Xso2 sb qb vdd vss inv nf=6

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
