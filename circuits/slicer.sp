.subckt slicer inp inn auxp auxn clk q qb vdd vss

* strongarm
Ntail tail clk vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ carries both pairs, short regeneration at 6.25 GHz
Nin1 dp inp tail vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ offset sigma 12.5 mV per pair before trim
Nin2 dn inn tail vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ offset sigma 12.5 mV per pair before trim
Naux1 dp auxp tail vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ equal to the input pair so the threshold maps one to one
Naux2 dn auxn tail vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ equal to the input pair so the threshold maps one to one
Nx1 xa xb dp vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ latch gain against the output load
Nx2 xb xa dn vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ latch gain against the output load
Npx1 xa xb vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ matches the nmos latch pair
Npx2 xb xa vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ matches the nmos latch pair

* precharge while clk is low
Npr1 xa clk vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ restores xa within half a period
Npr2 xb clk vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ restores xb within half a period
Npr3 dp clk vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ clears the last decision from dp
Npr4 dn clk vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ clears the last decision from dn

* sr latch holds the decision over precharge
* the latch is driven through inverters because a nand input loads xa and xb
* differently in its two states, which held the last decision against 5 mV inputs
Xba xa sa vdd vss inv nf=2
Xbb xb sb vdd vss inv nf=2
Xsr1 sb qb q vdd vss nor2 nf=2
Xsr2 sa q qb vdd vss nor2 nf=2

Cw_tail tail vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
.ends
