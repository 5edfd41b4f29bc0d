.subckt clk_buf clkp clkn en cp cn vdd vss

* first stage, small signal
R1p vdd o1p {1000*rfactor}
R1n vdd o1n {1000*rfactor}
N1p o1n clkp t1 vss nmos_lvt l=21n nfin=48 $ gain of 2.5 at 5 uA per fin, lvt leaves 0.19 V on the pair
N1n o1p clkn t1 vss nmos_lvt l=21n nfin=48 $ gain of 2.5 at 5 uA per fin, lvt leaves 0.19 V on the pair
N1t t1 en vss vss nmos_lvt l=21n nfin=14 $ 0.48 mA with 0.28 V across the tail

* second stage, switched
R2p vdd cp {1200*rfactor}
R2n vdd cn {1200*rfactor}
N2p cn o1p t2 vss nmos_slvt l=21n nfin=48 $ slvt keeps the tail above 0.19 V on a 0.46 V input
N2n cp o1n t2 vss nmos_slvt l=21n nfin=48 $ slvt keeps the tail above 0.19 V on a 0.46 V input
N2t t2 en vss vss nmos_lvt l=21n nfin=16 $ 0.45 mA, the output is ac coupled so it may swing low

Cw_o1p o1p vss {cwire}
Cw_o1n o1n vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
.ends
