.subckt phase_trim a b pt0 pt1 pt2 pt3 pt4 vdd vss

* switch gates, on high and off low while the bit is set
* each driver carries at most about four fins of switch gate a fin, so that it settles within 30 ps at ss_hot
Xoff0 pt0 off0 vdd vss inv nf=1
Xon0 off0 on0 vdd vss inv nf=1
Xoff1 pt1 off1 vdd vss inv nf=2
Xon1 off1 on1 vdd vss inv nf=2
Xoff2 pt2 off2 vdd vss inv nf=2
Xon2 off2 on2 vdd vss inv nf=2
Xoff3 pt3 off3 vdd vss inv nf=3
Xon3 off3 on3 vdd vss inv nf=3
Xoff4 pt4 off4 vdd vss inv nf=6
Xon4 off4 on4 vdd vss inv nf=6

* each bit switches a gate capacitor onto the pair through a transmission gate
* an nmos and a pmos gate make the capacitor hold over the whole swing, so that both edges move alike
* and the pulse keeps its width; the hold device keeps an idle capacitor at vss
* the bits are not exact powers of two, because the fixed load of a cell weighs more in the small ones

* bit 0
Nsnb0 b on0 mb0 vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Nspb0 b off0 mb0 vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Ncnb0 vss mb0 vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ node b alone, which a cell moves less than node a, and one more nmos fin for about 1.2 ps at ss_hot
Ncpb0 vdd mb0 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ node b alone, which a cell moves less than node a, and one more nmos fin for about 1.2 ps at ss_hot
Nhb0 mb0 off0 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the idle capacitor, least size

* bit 1
Nsna1 a on1 ma1 vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Nspa1 a off1 ma1 vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Ncna1 vss ma1 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin of each kind on each node, twice bit 0
Ncpa1 vdd ma1 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin of each kind on each node, twice bit 0
Nha1 ma1 off1 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the idle capacitor, least size
Nsnb1 b on1 mb1 vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Nspb1 b off1 mb1 vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Ncnb1 vss mb1 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin of each kind on each node, twice bit 0
Ncpb1 vdd mb1 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin of each kind on each node, twice bit 0
Nhb1 mb1 off1 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the idle capacitor, least size

* bit 2
Nsna2 a on2 ma2 vss nmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Nspa2 a off2 ma2 vdd pmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Ncna2 vss ma2 vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ two fins a side, with the wider switch about twice bit 1
Ncpa2 vdd ma2 vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ two fins a side, with the wider switch about twice bit 1
Nha2 ma2 off2 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the idle capacitor, least size
Nsnb2 b on2 mb2 vss nmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Nspb2 b off2 mb2 vdd pmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=2.28e-07 pdej=2.28e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Ncnb2 vss mb2 vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ two fins a side, with the wider switch about twice bit 1
Ncpb2 vdd mb2 vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ two fins a side, with the wider switch about twice bit 1
Nhb2 mb2 off2 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the idle capacitor, least size

* bit 3
Nsna3 a on3 ma3 vss nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Nspa3 a off3 ma3 vdd pmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Ncna3 vss ma3 vss vss nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ about twice bit 2, one more nmos fin on the lighter node b
Ncpa3 vdd ma3 vdd vdd pmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ about twice bit 2, one more nmos fin on the lighter node b
Nha3 ma3 off3 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the idle capacitor, least size
Nsnb3 b on3 mb3 vss nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Nspb3 b off3 mb3 vdd pmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Ncnb3 vss mb3 vss vss nmos_lvt l=21n nfin=7 asej=6.237e-15 adej=6.237e-15 psej=4.44e-07 pdej=4.44e-07 $ about twice bit 2, one more nmos fin on the lighter node b
Ncpb3 vdd mb3 vdd vdd pmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=3.9e-07 pdej=3.9e-07 $ about twice bit 2, one more nmos fin on the lighter node b
Nhb3 mb3 off3 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the idle capacitor, least size

* bit 4
Nsna4 a on4 ma4 vss nmos_lvt l=21n nfin=13 asej=1.1583e-14 adej=1.1583e-14 psej=7.68e-07 pdej=7.68e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Nspa4 a off4 ma4 vdd pmos_lvt l=21n nfin=13 asej=1.1583e-14 adej=1.1583e-14 psej=7.68e-07 pdej=7.68e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Ncna4 vss ma4 vss vss nmos_lvt l=21n nfin=13 asej=1.1583e-14 adej=1.1583e-14 psej=7.68e-07 pdej=7.68e-07 $ about twice bit 3
Ncpa4 vdd ma4 vdd vdd pmos_lvt l=21n nfin=13 asej=1.1583e-14 adej=1.1583e-14 psej=7.68e-07 pdej=7.68e-07 $ about twice bit 3
Nha4 ma4 off4 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the idle capacitor, least size
Nsnb4 b on4 mb4 vss nmos_lvt l=21n nfin=13 asej=1.1583e-14 adej=1.1583e-14 psej=7.68e-07 pdej=7.68e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Nspb4 b off4 mb4 vdd pmos_lvt l=21n nfin=13 asej=1.1583e-14 adej=1.1583e-14 psej=7.68e-07 pdej=7.68e-07 $ switch, half the capacitor or wider so that it adds little to the node's edge
Ncnb4 vss mb4 vss vss nmos_lvt l=21n nfin=13 asej=1.1583e-14 adej=1.1583e-14 psej=7.68e-07 pdej=7.68e-07 $ about twice bit 3
Ncpb4 vdd mb4 vdd vdd pmos_lvt l=21n nfin=13 asej=1.1583e-14 adej=1.1583e-14 psej=7.68e-07 pdej=7.68e-07 $ about twice bit 3
Nhb4 mb4 off4 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the idle capacitor, least size

Cw_off0 off0 vss {cwire}
Cw_on0 on0 vss {cwire}
Cw_off1 off1 vss {cwire}
Cw_on1 on1 vss {cwire}
Cw_off2 off2 vss {cwire}
Cw_on2 on2 vss {cwire}
Cw_off3 off3 vss {cwire}
Cw_on3 on3 vss {cwire}
Cw_off4 off4 vss {cwire}
Cw_on4 on4 vss {cwire}
Cw_mb0 mb0 vss {cwire}
Cw_ma1 ma1 vss {cwire}
Cw_mb1 mb1 vss {cwire}
Cw_ma2 ma2 vss {cwire}
Cw_mb2 mb2 vss {cwire}
Cw_ma3 ma3 vss {cwire}
Cw_mb3 mb3 vss {cwire}
Cw_ma4 ma4 vss {cwire}
Cw_mb4 mb4 vss {cwire}
.ends
