.subckt clk_phbuf phd0 phd1 phd2 phd3 rx_en sclk0 sclk1 sclk2 sclk3 ring_clk vdd vss

* slicer clocks
Xg0 phd0 rx_en g0 vdd vss nand2 nf=3
Xg1 phd1 rx_en g1 vdd vss nand2 nf=3
Xg2 phd2 rx_en g2 vdd vss nand2 nf=3
Xg3 phd3 rx_en g3 vdd vss nand2 nf=3
Xd0 g0 sclk0 vdd vss inv nf=10
Xd1 g1 sclk1 vdd vss inv nf=10
Xd2 g2 sclk2 vdd vss inv nf=10
Xd3 g3 sclk3 vdd vss inv nf=10

* ring clock from phase 0
* the other three phases carry the same gate as a dummy so that every phd sees one load
Xr0 phd0 rx_en r0 vdd vss nand2 nf=2
Xr1 phd1 rx_en r1 vdd vss nand2 nf=2
Xr2 phd2 rx_en r2 vdd vss nand2 nf=2
Xr3 phd3 rx_en r3 vdd vss nand2 nf=2
Xrd r0 ring_clk vdd vss inv nf=4

Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
.ends
