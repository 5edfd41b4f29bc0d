.subckt rx_clock clkp clkn rx_clk_en ph0 ph1 ph2 ph3 wclk_rx vdd vss
Xterm clkp clkn vdd vss rx_term
Xbuf clkp clkn rx_clk_en cp cn vdd vss clk_buf
Xdiv cp cn rx_clk_en i ib q qb vdd vss clk_div
Xcmos i ib q qb rx_clk_en ph0 ph1 ph2 ph3 wclk_rx vdd vss clk_cmos
Cw_cp cp vss {cwire}
Cw_cn cn vss {cwire}
Cw_i i vss {cwire}
Cw_ib ib vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends
