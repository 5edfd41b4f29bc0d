.subckt rx_clock clkp clkn rx_clk_en ph0 ph1 ph2 ph3 wclk_rx vdd vss
Xterm clkp clkn vdd vss rx_term
Xbuf clkp clkn rx_clk_en cp cn vdd vss clk_buf
Xdiv cp cn rx_clk_en i ib q qb vdd vss clk_div
Xcmos i ib q qb rx_clk_en s0 s1 s2 s3 wclk_rx vdd vss clk_cmos
Cw_cp cp vss {cwire}
Cw_cn cn vss {cwire}
Cw_i i vss {cwire}
Cw_ib ib vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}

* spine, one half per phase: 200 um of M7 at 0.16 um width out to the fourth lane
* every lane's load sits at the far end, which is where the lane under test is placed
Cs0 s0 vss {200*0.2e-15*cwire/1.5e-16}
Rs0 s0 ph0 {500*rfactor}
Cf0 ph0 vss {200*0.2e-15*cwire/1.5e-16}
Cs1 s1 vss {200*0.2e-15*cwire/1.5e-16}
Rs1 s1 ph1 {500*rfactor}
Cf1 ph1 vss {200*0.2e-15*cwire/1.5e-16}
Cs2 s2 vss {200*0.2e-15*cwire/1.5e-16}
Rs2 s2 ph2 {500*rfactor}
Cf2 ph2 vss {200*0.2e-15*cwire/1.5e-16}
Cs3 s3 vss {200*0.2e-15*cwire/1.5e-16}
Rs3 s3 ph3 {500*rfactor}
Cf3 ph3 vss {200*0.2e-15*cwire/1.5e-16}
.ends
