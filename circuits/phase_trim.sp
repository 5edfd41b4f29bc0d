.subckt phase_trim a b pt0 pt1 pt2 pt3 pt4 vdd vss

* switch gates, on high and off low while the bit is set
Xoff0 pt0 off0 vdd vss inv nf=1
Xon0 off0 on0 vdd vss inv nf=1
Xoff1 pt1 off1 vdd vss inv nf=1
Xon1 off1 on1 vdd vss inv nf=1
Xoff2 pt2 off2 vdd vss inv nf=1
Xon2 off2 on2 vdd vss inv nf=1
Xoff3 pt3 off3 vdd vss inv nf=2
Xon3 off3 on3 vdd vss inv nf=2
Xoff4 pt4 off4 vdd vss inv nf=4
Xon4 off4 on4 vdd vss inv nf=4

* each bit switches a gate capacitor onto the pair through a transmission gate
* an nmos and a pmos gate make the capacitor hold over the whole swing, so that both edges move alike
* and the pulse keeps its width; the hold device keeps an idle capacitor at vss

* bit 0
Nsna0 a on0 ma0 vss nmos_lvt l=21n nfin=1 $ switch, about a third of the capacitor's fins
Nspa0 a off0 ma0 vdd pmos_lvt l=21n nfin=1 $ switch, about a third of the capacitor's fins
Ncna0 vss ma0 vss vss nmos_lvt l=21n nfin=1 $ least that a cell can switch, one node alone
Ncpa0 vdd ma0 vdd vdd pmos_lvt l=21n nfin=1 $ least that a cell can switch, one node alone
Nha0 ma0 off0 vss vss nmos_lvt l=21n nfin=1 $ holds the idle capacitor, least size

* bit 1
Nsna1 a on1 ma1 vss nmos_lvt l=21n nfin=1 $ switch, about a third of the capacitor's fins
Nspa1 a off1 ma1 vdd pmos_lvt l=21n nfin=1 $ switch, about a third of the capacitor's fins
Ncna1 vss ma1 vss vss nmos_lvt l=21n nfin=1 $ twice bit 0, the same cell on each node
Ncpa1 vdd ma1 vdd vdd pmos_lvt l=21n nfin=1 $ twice bit 0, the same cell on each node
Nha1 ma1 off1 vss vss nmos_lvt l=21n nfin=1 $ holds the idle capacitor, least size
Nsnb1 b on1 mb1 vss nmos_lvt l=21n nfin=1 $ switch, about a third of the capacitor's fins
Nspb1 b off1 mb1 vdd pmos_lvt l=21n nfin=1 $ switch, about a third of the capacitor's fins
Ncnb1 vss mb1 vss vss nmos_lvt l=21n nfin=1 $ twice bit 0, the same cell on each node
Ncpb1 vdd mb1 vdd vdd pmos_lvt l=21n nfin=1 $ twice bit 0, the same cell on each node
Nhb1 mb1 off1 vss vss nmos_lvt l=21n nfin=1 $ holds the idle capacitor, least size

* bit 2
Nsna2 a on2 ma2 vss nmos_lvt l=21n nfin=3 $ switch, about a third of the capacitor's fins
Nspa2 a off2 ma2 vdd pmos_lvt l=21n nfin=3 $ switch, about a third of the capacitor's fins
Ncna2 vss ma2 vss vss nmos_lvt l=21n nfin=3 $ cap sized up over twice bit 1 for the cell's fixed wire and hold load
Ncpa2 vdd ma2 vdd vdd pmos_lvt l=21n nfin=3 $ cap sized up over twice bit 1 for the cell's fixed wire and hold load
Nha2 ma2 off2 vss vss nmos_lvt l=21n nfin=1 $ holds the idle capacitor, least size
Nsnb2 b on2 mb2 vss nmos_lvt l=21n nfin=3 $ switch, about a third of the capacitor's fins
Nspb2 b off2 mb2 vdd pmos_lvt l=21n nfin=3 $ switch, about a third of the capacitor's fins
Ncnb2 vss mb2 vss vss nmos_lvt l=21n nfin=3 $ cap sized up over twice bit 1 for the cell's fixed wire and hold load
Ncpb2 vdd mb2 vdd vdd pmos_lvt l=21n nfin=2 $ cap sized up over twice bit 1 for the cell's fixed wire and hold load
Nhb2 mb2 off2 vss vss nmos_lvt l=21n nfin=1 $ holds the idle capacitor, least size

* bit 3
Nsna3 a on3 ma3 vss nmos_lvt l=21n nfin=6 $ switch, about a third of the capacitor's fins
Nspa3 a off3 ma3 vdd pmos_lvt l=21n nfin=6 $ switch, about a third of the capacitor's fins
Ncna3 vss ma3 vss vss nmos_lvt l=21n nfin=6 $ twice bit 2, again with the fixed load counted
Ncpa3 vdd ma3 vdd vdd pmos_lvt l=21n nfin=6 $ twice bit 2, again with the fixed load counted
Nha3 ma3 off3 vss vss nmos_lvt l=21n nfin=1 $ holds the idle capacitor, least size
Nsnb3 b on3 mb3 vss nmos_lvt l=21n nfin=6 $ switch, about a third of the capacitor's fins
Nspb3 b off3 mb3 vdd pmos_lvt l=21n nfin=6 $ switch, about a third of the capacitor's fins
Ncnb3 vss mb3 vss vss nmos_lvt l=21n nfin=7 $ twice bit 2, again with the fixed load counted
Ncpb3 vdd mb3 vdd vdd pmos_lvt l=21n nfin=6 $ twice bit 2, again with the fixed load counted
Nhb3 mb3 off3 vss vss nmos_lvt l=21n nfin=1 $ holds the idle capacitor, least size

* bit 4
Nsna4 a on4 ma4 vss nmos_lvt l=21n nfin=13 $ switch, about a third of the capacitor's fins
Nspa4 a off4 ma4 vdd pmos_lvt l=21n nfin=13 $ switch, about a third of the capacitor's fins
Ncna4 vss ma4 vss vss nmos_lvt l=21n nfin=13 $ twice bit 3; large cells weigh a little less per fin
Ncpa4 vdd ma4 vdd vdd pmos_lvt l=21n nfin=13 $ twice bit 3; large cells weigh a little less per fin
Nha4 ma4 off4 vss vss nmos_lvt l=21n nfin=1 $ holds the idle capacitor, least size
Nsnb4 b on4 mb4 vss nmos_lvt l=21n nfin=13 $ switch, about a third of the capacitor's fins
Nspb4 b off4 mb4 vdd pmos_lvt l=21n nfin=13 $ switch, about a third of the capacitor's fins
Ncnb4 vss mb4 vss vss nmos_lvt l=21n nfin=13 $ twice bit 3; large cells weigh a little less per fin
Ncpb4 vdd mb4 vdd vdd pmos_lvt l=21n nfin=13 $ twice bit 3; large cells weigh a little less per fin
Nhb4 mb4 off4 vss vss nmos_lvt l=21n nfin=1 $ holds the idle capacitor, least size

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
Cw_ma0 ma0 vss {cwire}
Cw_ma1 ma1 vss {cwire}
Cw_mb1 mb1 vss {cwire}
Cw_ma2 ma2 vss {cwire}
Cw_mb2 mb2 vss {cwire}
Cw_ma3 ma3 vss {cwire}
Cw_mb3 mb3 vss {cwire}
Cw_ma4 ma4 vss {cwire}
Cw_mb4 mb4 vss {cwire}
.ends
