.subckt tx_core ph_in0 ph_in1 ph_in2 ph_in3 rst
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46 w47
+ w48 w49 w50 w51 w52 w53 w54 w55 w56 w57 w58 w59 w60 w61 w62 w63
+ ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 wclk_tx
+ main_b1_0 main_b0_0 post1_b1_0 post1_b0_0 post2_b1_0 post2_b0_0
+ main_b1_1 main_b0_1 post1_b1_1 post1_b0_1 post2_b1_1 post2_b0_1
+ main_b1_2 main_b0_2 post1_b1_2 post1_b0_2 post2_b1_2 post2_b0_2
+ main_b1_3 main_b0_3 post1_b1_3 post1_b0_3 post2_b1_3 post2_b0_3 vdd vss

Xclkbuf ph_in0 ph_in1 ph_in2 ph_in3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 clk0 clk1 clk2 clk3 vdd vss tx_clkbuf

Xring clk0 rst slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 wclk_tx vdd vss tx_ring

Xser
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46 w47
+ w48 w49 w50 w51 w52 w53 w54 w55 w56 w57 w58 w59 w60 w61 w62 w63
+ slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 clk0 clk1 clk2 clk3
+ b1_0 b0_0 b1_1 b0_1 b1_2 b0_2 b1_3 b0_3 vdd vss tx_ser

* clocks of each driver: main on ph(i-2), post-1 on ph(i-1), post-2 on ph(i)
Xretime0 b1_0 b0_0 clk2 clk3 clk0 main_b1_0 main_b0_0 post1_b1_0 post1_b0_0 post2_b1_0 post2_b0_0 vdd vss tx_retime
Xretime1 b1_1 b0_1 clk3 clk0 clk1 main_b1_1 main_b0_1 post1_b1_1 post1_b0_1 post2_b1_1 post2_b0_1 vdd vss tx_retime
Xretime2 b1_2 b0_2 clk0 clk1 clk2 main_b1_2 main_b0_2 post1_b1_2 post1_b0_2 post2_b1_2 post2_b0_2 vdd vss tx_retime
Xretime3 b1_3 b0_3 clk1 clk2 clk3 main_b1_3 main_b0_3 post1_b1_3 post1_b0_3 post2_b1_3 post2_b0_3 vdd vss tx_retime

Cw_clk0 clk0 vss {cwire}
Cw_clk1 clk1 vss {cwire}
Cw_clk2 clk2 vss {cwire}
Cw_clk3 clk3 vss {cwire}
Cw_slot0 slot0 vss {cwire}
Cw_slot1 slot1 vss {cwire}
Cw_slot2 slot2 vss {cwire}
Cw_slot3 slot3 vss {cwire}
Cw_slot4 slot4 vss {cwire}
Cw_slot5 slot5 vss {cwire}
Cw_slot6 slot6 vss {cwire}
Cw_slot7 slot7 vss {cwire}
Cw_b1_0 b1_0 vss {cwire}
Cw_b0_0 b0_0 vss {cwire}
Cw_b1_1 b1_1 vss {cwire}
Cw_b0_1 b0_1 vss {cwire}
Cw_b1_2 b1_2 vss {cwire}
Cw_b0_2 b0_2 vss {cwire}
Cw_b1_3 b1_3 vss {cwire}
Cw_b0_3 b0_3 vss {cwire}
.ends
