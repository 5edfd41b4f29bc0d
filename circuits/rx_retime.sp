.subckt rx_retime msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 sclk0 sclk1 sclk2 sclk3
+ rmsb0 rmsb1 rmsb2 rmsb3 rlsb0 rlsb1 rlsb2 rlsb3 vdd vss

* local clock buffers keep the flop load off the slicer clocks
Xb0a sclk0 c0b vdd vss inv nf=2
Xb0b c0b c0 vdd vss inv nf=6
Xb1a sclk1 c1b vdd vss inv nf=1
Xb1b c1b c1 vdd vss inv nf=2
Xb2a sclk2 c2b vdd vss inv nf=1
Xb2b c2b c2 vdd vss inv nf=3
Xb3a sclk3 c3b vdd vss inv nf=1
Xb3b c3b c3 vdd vss inv nf=2

* each decision is first taken 120 ps after its own slicer edge, then walked
* to the common edge of c0 in steps of 80 ps or more; every stream reaches c0
* two periods after its sample, so all eight change together

* phase 0: c3, c2, c0
Xm0a msb0 c3 m0a vdd vss dff
Xm0b m0a c2 m0b vdd vss dff
Xm0c m0b c0 rmsb0 vdd vss dff
Xl0a lsb0 c3 l0a vdd vss dff
Xl0b l0a c2 l0b vdd vss dff
Xl0c l0b c0 rlsb0 vdd vss dff

* phase 1: c0, then one more period on c0
Xm1a msb1 c0 m1a vdd vss dff
Xm1b m1a c0 rmsb1 vdd vss dff
Xl1a lsb1 c0 l1a vdd vss dff
Xl1b l1a c0 rlsb1 vdd vss dff

* phase 2: c1, c0
Xm2a msb2 c1 m2a vdd vss dff
Xm2b m2a c0 rmsb2 vdd vss dff
Xl2a lsb2 c1 l2a vdd vss dff
Xl2b l2a c0 rlsb2 vdd vss dff

* phase 3: c2, c0
Xm3a msb3 c2 m3a vdd vss dff
Xm3b m3a c0 rmsb3 vdd vss dff
Xl3a lsb3 c2 l3a vdd vss dff
Xl3b l3a c0 rlsb3 vdd vss dff

Cw_c0b c0b vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c1b c1b vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2b c2b vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3b c3b vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_m0a m0a vss {cwire}
Cw_m0b m0b vss {cwire}
Cw_l0a l0a vss {cwire}
Cw_l0b l0b vss {cwire}
Cw_m1a m1a vss {cwire}
Cw_l1a l1a vss {cwire}
Cw_m2a m2a vss {cwire}
Cw_l2a l2a vss {cwire}
Cw_m3a m3a vss {cwire}
Cw_l3a l3a vss {cwire}
.ends
