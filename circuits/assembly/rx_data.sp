.subckt rx_data inp inn sclk0 sclk1 sclk2 sclk3 ring_clk rst vref_rx thr_0_0_0 thr_0_0_1 thr_0_0_2
+ thr_0_0_3 thr_0_0_4 thr_0_0_5 thr_0_0_6 thr_0_1_0 thr_0_1_1 thr_0_1_2 thr_0_1_3 thr_0_1_4
+ thr_0_1_5 thr_0_1_6 thr_0_2_0 thr_0_2_1 thr_0_2_2 thr_0_2_3 thr_0_2_4 thr_0_2_5 thr_0_2_6
+ thr_1_0_0 thr_1_0_1 thr_1_0_2 thr_1_0_3 thr_1_0_4 thr_1_0_5 thr_1_0_6 thr_1_1_0 thr_1_1_1
+ thr_1_1_2 thr_1_1_3 thr_1_1_4 thr_1_1_5 thr_1_1_6 thr_1_2_0 thr_1_2_1 thr_1_2_2 thr_1_2_3
+ thr_1_2_4 thr_1_2_5 thr_1_2_6 thr_2_0_0 thr_2_0_1 thr_2_0_2 thr_2_0_3 thr_2_0_4 thr_2_0_5
+ thr_2_0_6 thr_2_1_0 thr_2_1_1 thr_2_1_2 thr_2_1_3 thr_2_1_4 thr_2_1_5 thr_2_1_6 thr_2_2_0
+ thr_2_2_1 thr_2_2_2 thr_2_2_3 thr_2_2_4 thr_2_2_5 thr_2_2_6 thr_3_0_0 thr_3_0_1 thr_3_0_2
+ thr_3_0_3 thr_3_0_4 thr_3_0_5 thr_3_0_6 thr_3_1_0 thr_3_1_1 thr_3_1_2 thr_3_1_3 thr_3_1_4
+ thr_3_1_5 thr_3_1_6 thr_3_2_0 thr_3_2_1 thr_3_2_2 thr_3_2_3 thr_3_2_4 thr_3_2_5 thr_3_2_6
+ trim_0_0_0 trim_0_0_1 trim_0_0_2 trim_0_0_3 trim_0_0_4 trim_0_0_5 trim_0_1_0 trim_0_1_1 trim_0_1_2
+ trim_0_1_3 trim_0_1_4 trim_0_1_5 trim_0_2_0 trim_0_2_1 trim_0_2_2 trim_0_2_3 trim_0_2_4 trim_0_2_5
+ trim_1_0_0 trim_1_0_1 trim_1_0_2 trim_1_0_3 trim_1_0_4 trim_1_0_5 trim_1_1_0 trim_1_1_1 trim_1_1_2
+ trim_1_1_3 trim_1_1_4 trim_1_1_5 trim_1_2_0 trim_1_2_1 trim_1_2_2 trim_1_2_3 trim_1_2_4 trim_1_2_5
+ trim_2_0_0 trim_2_0_1 trim_2_0_2 trim_2_0_3 trim_2_0_4 trim_2_0_5 trim_2_1_0 trim_2_1_1 trim_2_1_2
+ trim_2_1_3 trim_2_1_4 trim_2_1_5 trim_2_2_0 trim_2_2_1 trim_2_2_2 trim_2_2_3 trim_2_2_4 trim_2_2_5
+ trim_3_0_0 trim_3_0_1 trim_3_0_2 trim_3_0_3 trim_3_0_4 trim_3_0_5 trim_3_1_0 trim_3_1_1 trim_3_1_2
+ trim_3_1_3 trim_3_1_4 trim_3_1_5 trim_3_2_0 trim_3_2_1 trim_3_2_2 trim_3_2_3 trim_3_2_4 trim_3_2_5
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26
+ w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46 w47 w48 w49 w50
+ w51 w52 w53 w54 w55 w56 w57 w58 w59 w60 w61 w62 w63 slot0 slot1 slot2 slot3 slot4 slot5 slot6
+ slot7 vdd vss

* phase p samples symbols 4s + p on the rising edge of sclk<p>
Xph0 inp inn sclk0 thr_0_0_0 thr_0_0_1 thr_0_0_2 thr_0_0_3 thr_0_0_4 thr_0_0_5 thr_0_0_6 trim_0_0_0
+ trim_0_0_1 trim_0_0_2 trim_0_0_3 trim_0_0_4 trim_0_0_5 thr_0_1_0 thr_0_1_1 thr_0_1_2 thr_0_1_3
+ thr_0_1_4 thr_0_1_5 thr_0_1_6 trim_0_1_0 trim_0_1_1 trim_0_1_2 trim_0_1_3 trim_0_1_4 trim_0_1_5
+ thr_0_2_0 thr_0_2_1 thr_0_2_2 thr_0_2_3 thr_0_2_4 thr_0_2_5 thr_0_2_6 trim_0_2_0 trim_0_2_1
+ trim_0_2_2 trim_0_2_3 trim_0_2_4 trim_0_2_5 vref_rx msb0 lsb0 vdd vss rx_phase
Xph1 inp inn sclk1 thr_1_0_0 thr_1_0_1 thr_1_0_2 thr_1_0_3 thr_1_0_4 thr_1_0_5 thr_1_0_6 trim_1_0_0
+ trim_1_0_1 trim_1_0_2 trim_1_0_3 trim_1_0_4 trim_1_0_5 thr_1_1_0 thr_1_1_1 thr_1_1_2 thr_1_1_3
+ thr_1_1_4 thr_1_1_5 thr_1_1_6 trim_1_1_0 trim_1_1_1 trim_1_1_2 trim_1_1_3 trim_1_1_4 trim_1_1_5
+ thr_1_2_0 thr_1_2_1 thr_1_2_2 thr_1_2_3 thr_1_2_4 thr_1_2_5 thr_1_2_6 trim_1_2_0 trim_1_2_1
+ trim_1_2_2 trim_1_2_3 trim_1_2_4 trim_1_2_5 vref_rx msb1 lsb1 vdd vss rx_phase
Xph2 inp inn sclk2 thr_2_0_0 thr_2_0_1 thr_2_0_2 thr_2_0_3 thr_2_0_4 thr_2_0_5 thr_2_0_6 trim_2_0_0
+ trim_2_0_1 trim_2_0_2 trim_2_0_3 trim_2_0_4 trim_2_0_5 thr_2_1_0 thr_2_1_1 thr_2_1_2 thr_2_1_3
+ thr_2_1_4 thr_2_1_5 thr_2_1_6 trim_2_1_0 trim_2_1_1 trim_2_1_2 trim_2_1_3 trim_2_1_4 trim_2_1_5
+ thr_2_2_0 thr_2_2_1 thr_2_2_2 thr_2_2_3 thr_2_2_4 thr_2_2_5 thr_2_2_6 trim_2_2_0 trim_2_2_1
+ trim_2_2_2 trim_2_2_3 trim_2_2_4 trim_2_2_5 vref_rx msb2 lsb2 vdd vss rx_phase
Xph3 inp inn sclk3 thr_3_0_0 thr_3_0_1 thr_3_0_2 thr_3_0_3 thr_3_0_4 thr_3_0_5 thr_3_0_6 trim_3_0_0
+ trim_3_0_1 trim_3_0_2 trim_3_0_3 trim_3_0_4 trim_3_0_5 thr_3_1_0 thr_3_1_1 thr_3_1_2 thr_3_1_3
+ thr_3_1_4 thr_3_1_5 thr_3_1_6 trim_3_1_0 trim_3_1_1 trim_3_1_2 trim_3_1_3 trim_3_1_4 trim_3_1_5
+ thr_3_2_0 thr_3_2_1 thr_3_2_2 thr_3_2_3 thr_3_2_4 thr_3_2_5 thr_3_2_6 trim_3_2_0 trim_3_2_1
+ trim_3_2_2 trim_3_2_3 trim_3_2_4 trim_3_2_5 vref_rx msb3 lsb3 vdd vss rx_phase

Xret msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 sclk0 sclk1 sclk2 sclk3
+ rmsb0 rmsb1 rmsb2 rmsb3 rlsb0 rlsb1 rlsb2 rlsb3 vdd vss rx_retime
Xring ring_clk rst slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 vdd vss rx_ring
Xdes rmsb0 rmsb1 rmsb2 rmsb3 rlsb0 rlsb1 rlsb2 rlsb3 slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26
+ w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46 w47 w48 w49 w50
+ w51 w52 w53 w54 w55 w56 w57 w58 w59 w60 w61 w62 w63 vdd vss rx_des

Cw_msb0 msb0 vss {cwire}
Cw_msb1 msb1 vss {cwire}
Cw_msb2 msb2 vss {cwire}
Cw_msb3 msb3 vss {cwire}
Cw_lsb0 lsb0 vss {cwire}
Cw_lsb1 lsb1 vss {cwire}
Cw_lsb2 lsb2 vss {cwire}
Cw_lsb3 lsb3 vss {cwire}
Cw_rmsb0 rmsb0 vss {cwire}
Cw_rmsb1 rmsb1 vss {cwire}
Cw_rmsb2 rmsb2 vss {cwire}
Cw_rmsb3 rmsb3 vss {cwire}
Cw_rlsb0 rlsb0 vss {cwire}
Cw_rlsb1 rlsb1 vss {cwire}
Cw_rlsb2 rlsb2 vss {cwire}
Cw_rlsb3 rlsb3 vss {cwire}
.ends
