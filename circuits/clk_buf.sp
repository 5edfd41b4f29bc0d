.subckt clk_buf clkp clkn en cp cn vdd vss

* first stage, small signal
R1p vdd o1p {1000*rfactor}
R1n vdd o1n {1000*rfactor}
N1p o1n clkp t1 vss nmos_lvt l=21n nfin=48 $ gain of 2.5 at 5 uA per fin, lvt leaves 0.19 V on the pair
N1n o1p clkn t1 vss nmos_lvt l=21n nfin=48 $ gain of 2.5 at 5 uA per fin, lvt leaves 0.19 V on the pair
N1t t1 en vss vss nmos_lvt l=21n nfin=14 $ 0.48 mA with 0.28 V across the tail

* second stage
R2p vdd o2p {1200*rfactor}
R2n vdd o2n {1200*rfactor}
N2p o2n o1p t2 vss nmos_slvt l=21n nfin=48 $ slvt keeps the tail above 0.19 V on a 0.46 V input
N2n o2p o1n t2 vss nmos_slvt l=21n nfin=48 $ slvt keeps the tail above 0.19 V on a 0.46 V input
N2t t2 en vss vss nmos_lvt l=21n nfin=16 $ 0.45 mA at a 0.43 V output common mode

* third stage, limiting
* the clock arrives from the package nearly sinusoidal, and two stages pass it on rounded; the
* tail-less divider then rests in its symmetric state, so a third stage squares the edges
R3p vdd cp {1200*rfactor}
R3n vdd cn {1200*rfactor}
N3p cn o2p t3 vss nmos_slvt l=21n nfin=48 $ as the second stage, on its 0.43 V common mode
N3n cp o2n t3 vss nmos_slvt l=21n nfin=48 $ as the second stage, on its 0.43 V common mode
N3t t3 en vss vss nmos_lvt l=21n nfin=16 $ 0.45 mA, the output is ac coupled so it may swing low

Cw_o1p o1p vss {cwire}
Cw_o1n o1n vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_o2p o2p vss {cwire}
Cw_o2n o2n vss {cwire}
Cw_t3 t3 vss {cwire}
.ends
