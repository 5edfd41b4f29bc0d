.subckt rx_lane_clock ph0 ph1 ph2 ph3 dly0 dly1 dly2 dly3 dly4 dly5 dly6 pt0_0 pt0_1 pt0_2 pt0_3 pt0_4 pt1_0 pt1_1 pt1_2 pt1_3 pt1_4 pt2_0 pt2_1 pt2_2 pt2_3 pt2_4 pt3_0 pt3_1 pt3_2 pt3_3 pt3_4 rx_en sclk0 sclk1 sclk2 sclk3 ring_clk vdd vss
Xdly ph0 ph1 ph2 ph3 dly0 dly1 dly2 dly3 dly4 dly5 dly6 pt0_0 pt0_1 pt0_2 pt0_3 pt0_4 pt1_0 pt1_1 pt1_2 pt1_3 pt1_4 pt2_0 pt2_1 pt2_2 pt2_3 pt2_4 pt3_0 pt3_1 pt3_2 pt3_3 pt3_4 phd0 phd1 phd2 phd3 vdd vss dly_line
Xbuf phd0 phd1 phd2 phd3 rx_en sclk0 sclk1 sclk2 sclk3 ring_clk vdd vss clk_phbuf
Cw_phd0 phd0 vss {cwire}
Cw_phd1 phd1 vss {cwire}
Cw_phd2 phd2 vss {cwire}
Cw_phd3 phd3 vss {cwire}
.ends
