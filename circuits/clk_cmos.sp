.subckt clk_cmos i ib q qb en ph0 ph1 ph2 ph3 wclk_rx vdd vss

* input inverters, the divider's outputs are full cmos levels
Xa0 i y0 vdd vss inv nf=4
Xa1 q y1 vdd vss inv nf=4
Xa2 ib y2 vdd vss inv nf=4
Xa3 qb y3 vdd vss inv nf=4

* gating and spine drivers
* each phase drives the spine's 40 fF, then its resistance to 40 fF more and the lanes, so the driver takes
* 96 fins for far-end edges near the wire's own limit; a fanout of about four ahead of it
Xb0 y0 z0 vdd vss inv nf=12
Xb1 y1 z1 vdd vss inv nf=12
Xb2 y2 z2 vdd vss inv nf=12
Xb3 y3 z3 vdd vss inv nf=12
Xg0 z0 en w0 vdd vss nand2 nf=24
Xg1 z1 en w1 vdd vss nand2 nf=24
Xg2 z2 en w2 vdd vss nand2 nf=24
Xg3 z3 en w3 vdd vss nand2 nf=24
Xd0 w0 ph0 vdd vss inv nf=96
Xd1 w1 ph1 vdd vss inv nf=96
Xd2 w2 ph2 vdd vss inv nf=96
Xd3 w3 ph3 vdd vss inv nf=96

* word clock, ph0 divided by 8, cleared while disabled
* ph1 to ph3 carry a dummy of the first clock inverter so the spine loads stay equal
Xen en enb vdd vss inv nf=1
Xw1 f1b ph0 enb f1 vdd vss dffr
Xw1i f1 f1b vdd vss inv nf=1
Xw2 f2b f1 enb f2 vdd vss dffr
Xw2i f2 f2b vdd vss inv nf=1
Xw3 f3b f2 enb f3 vdd vss dffr
Xw3i f3 f3b vdd vss inv nf=1
Xm1 ph1 m1 vdd vss inv nf=2
Xm2 ph2 m2 vdd vss inv nf=2
Xm3 ph3 m3 vdd vss inv nf=2
Xwb f3 wb vdd vss inv nf=2
Xwd wb wclk_rx vdd vss inv nf=6

Cw_y0 y0 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_z0 z0 vss {cwire}
Cw_z1 z1 vss {cwire}
Cw_z2 z2 vss {cwire}
Cw_z3 z3 vss {cwire}
Cw_w0 w0 vss {cwire}
Cw_w1 w1 vss {cwire}
Cw_w2 w2 vss {cwire}
Cw_w3 w3 vss {cwire}
Cw_enb enb vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_f1b f1b vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_f2b f2b vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_f3b f3b vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_wb wb vss {cwire}
.ends
