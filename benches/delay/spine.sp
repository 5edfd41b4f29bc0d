* each spine phase is driven as clk_cmos drives it, by its two input inverters, its gate with the enable
* high and its driver, and reaches the lanes through rx_clock's half of the spine wire
* the near end carries the word-clock flop's clock on ph0 and clk_cmos's dummy inverter on the other phases
.subckt spine_driver z ph vdd vss
Xa z y vdd vss inv nf=4
Xb y w vdd vss inv nf=12
Xg w vdd x vdd vss nand2 nf=24
Xd x s vdd vss inv nf=96
Xm s m vdd vss inv nf=2
Cs s vss {200*0.2e-15*cwire/1.5e-16}
Rs s ph {500*rfactor}
Cf ph vss {200*0.2e-15*cwire/1.5e-16}
Cw_y y vss {cwire}
Cw_w w vss {cwire}
Cw_x x vss {cwire}
Cw_m m vss {cwire}
.ends
