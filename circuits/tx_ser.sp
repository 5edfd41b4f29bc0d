.subckt tx_ser
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46 w47
+ w48 w49 w50 w51 w52 w53 w54 w55 w56 w57 w58 w59 w60 w61 w62 w63
+ slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 ph0 ph1 ph2 ph3
+ b1_0 b0_0 b1_1 b0_1 b1_2 b0_2 b1_3 b0_3 vdd vss

* bank a is open in slots 5 to 7, bank b in slots 1 and 2
Xea56 slot5 slot6 idle56 vdd vss nor2
Xea7 slot7 idle7 vdd vss inv
Xea idle56 idle7 any_a vdd vss nand2
Xeab any_a shut_a vdd vss inv nf=4 $ 32 latch gates of one fin each side
Xea2 shut_a open_a vdd vss inv nf=4 $ 32 latch gates of one fin each side
Xeb12 slot1 slot2 idle12 vdd vss nor2
Xeb idle12 open_b vdd vss inv nf=4 $ 32 latch gates of one fin each side
Xebb open_b shut_b vdd vss inv nf=4 $ 32 latch gates of one fin each side

* half-word banks, outputs inverted
Xl0 w0 open_a shut_a wn0 vdd vss latchqb
Xl1 w1 open_a shut_a wn1 vdd vss latchqb
Xl2 w2 open_a shut_a wn2 vdd vss latchqb
Xl3 w3 open_a shut_a wn3 vdd vss latchqb
Xl4 w4 open_a shut_a wn4 vdd vss latchqb
Xl5 w5 open_a shut_a wn5 vdd vss latchqb
Xl6 w6 open_a shut_a wn6 vdd vss latchqb
Xl7 w7 open_a shut_a wn7 vdd vss latchqb
Xl8 w8 open_a shut_a wn8 vdd vss latchqb
Xl9 w9 open_a shut_a wn9 vdd vss latchqb
Xl10 w10 open_a shut_a wn10 vdd vss latchqb
Xl11 w11 open_a shut_a wn11 vdd vss latchqb
Xl12 w12 open_a shut_a wn12 vdd vss latchqb
Xl13 w13 open_a shut_a wn13 vdd vss latchqb
Xl14 w14 open_a shut_a wn14 vdd vss latchqb
Xl15 w15 open_a shut_a wn15 vdd vss latchqb
Xl16 w16 open_a shut_a wn16 vdd vss latchqb
Xl17 w17 open_a shut_a wn17 vdd vss latchqb
Xl18 w18 open_a shut_a wn18 vdd vss latchqb
Xl19 w19 open_a shut_a wn19 vdd vss latchqb
Xl20 w20 open_a shut_a wn20 vdd vss latchqb
Xl21 w21 open_a shut_a wn21 vdd vss latchqb
Xl22 w22 open_a shut_a wn22 vdd vss latchqb
Xl23 w23 open_a shut_a wn23 vdd vss latchqb
Xl24 w24 open_a shut_a wn24 vdd vss latchqb
Xl25 w25 open_a shut_a wn25 vdd vss latchqb
Xl26 w26 open_a shut_a wn26 vdd vss latchqb
Xl27 w27 open_a shut_a wn27 vdd vss latchqb
Xl28 w28 open_a shut_a wn28 vdd vss latchqb
Xl29 w29 open_a shut_a wn29 vdd vss latchqb
Xl30 w30 open_a shut_a wn30 vdd vss latchqb
Xl31 w31 open_a shut_a wn31 vdd vss latchqb

Xl32 w32 open_b shut_b wn32 vdd vss latchqb
Xl33 w33 open_b shut_b wn33 vdd vss latchqb
Xl34 w34 open_b shut_b wn34 vdd vss latchqb
Xl35 w35 open_b shut_b wn35 vdd vss latchqb
Xl36 w36 open_b shut_b wn36 vdd vss latchqb
Xl37 w37 open_b shut_b wn37 vdd vss latchqb
Xl38 w38 open_b shut_b wn38 vdd vss latchqb
Xl39 w39 open_b shut_b wn39 vdd vss latchqb
Xl40 w40 open_b shut_b wn40 vdd vss latchqb
Xl41 w41 open_b shut_b wn41 vdd vss latchqb
Xl42 w42 open_b shut_b wn42 vdd vss latchqb
Xl43 w43 open_b shut_b wn43 vdd vss latchqb
Xl44 w44 open_b shut_b wn44 vdd vss latchqb
Xl45 w45 open_b shut_b wn45 vdd vss latchqb
Xl46 w46 open_b shut_b wn46 vdd vss latchqb
Xl47 w47 open_b shut_b wn47 vdd vss latchqb
Xl48 w48 open_b shut_b wn48 vdd vss latchqb
Xl49 w49 open_b shut_b wn49 vdd vss latchqb
Xl50 w50 open_b shut_b wn50 vdd vss latchqb
Xl51 w51 open_b shut_b wn51 vdd vss latchqb
Xl52 w52 open_b shut_b wn52 vdd vss latchqb
Xl53 w53 open_b shut_b wn53 vdd vss latchqb
Xl54 w54 open_b shut_b wn54 vdd vss latchqb
Xl55 w55 open_b shut_b wn55 vdd vss latchqb
Xl56 w56 open_b shut_b wn56 vdd vss latchqb
Xl57 w57 open_b shut_b wn57 vdd vss latchqb
Xl58 w58 open_b shut_b wn58 vdd vss latchqb
Xl59 w59 open_b shut_b wn59 vdd vss latchqb
Xl60 w60 open_b shut_b wn60 vdd vss latchqb
Xl61 w61 open_b shut_b wn61 vdd vss latchqb
Xl62 w62 open_b shut_b wn62 vdd vss latchqb
Xl63 w63 open_b shut_b wn63 vdd vss latchqb

* selects for drivers 0 and 3, straight from the ring
Xsb0 slot0 slotb0 vdd vss inv
Xsb1 slot1 slotb1 vdd vss inv
Xsb2 slot2 slotb2 vdd vss inv
Xsb3 slot3 slotb3 vdd vss inv
Xsb4 slot4 slotb4 vdd vss inv
Xsb5 slot5 slotb5 vdd vss inv
Xsb6 slot6 slotb6 vdd vss inv
Xsb7 slot7 slotb7 vdd vss inv

* selects for drivers 1 and 2 are retimed on ph2 because the ring changes too close to ph1
Xlate0 slot0 ph2 late0 vdd vss dff
Xlate1 slot1 ph2 late1 vdd vss dff
Xlate2 slot2 ph2 late2 vdd vss dff
Xlate3 slot3 ph2 late3 vdd vss dff
Xlate4 slot4 ph2 late4 vdd vss dff
Xlate5 slot5 ph2 late5 vdd vss dff
Xlate6 slot6 ph2 late6 vdd vss dff
Xlate7 slot7 ph2 late7 vdd vss dff
Xlateb0 late0 lateb0 vdd vss inv
Xlateb1 late1 lateb1 vdd vss inv
Xlateb2 late2 lateb2 vdd vss inv
Xlateb3 late3 lateb3 vdd vss inv
Xlateb4 late4 lateb4 vdd vss inv
Xlateb5 late5 lateb5 vdd vss inv
Xlateb6 late6 lateb6 vdd vss inv
Xlateb7 late7 lateb7 vdd vss inv

* driver 0, symbol 4j in slot j
Xm1_0_0 wn0 mux1_0 slot0 slotb0 vdd vss tgate
Xm1_0_1 wn8 mux1_0 slot1 slotb1 vdd vss tgate
Xm1_0_2 wn16 mux1_0 slot2 slotb2 vdd vss tgate
Xm1_0_3 wn24 mux1_0 slot3 slotb3 vdd vss tgate
Xm1_0_4 wn32 mux1_0 slot4 slotb4 vdd vss tgate
Xm1_0_5 wn40 mux1_0 slot5 slotb5 vdd vss tgate
Xm1_0_6 wn48 mux1_0 slot6 slotb6 vdd vss tgate
Xm1_0_7 wn56 mux1_0 slot7 slotb7 vdd vss tgate
Xmi1_0 mux1_0 next1_0 vdd vss inv
Xf1_0 next1_0 ph0 b1_0 vdd vss dff
Xm0_0_0 wn1 mux0_0 slot0 slotb0 vdd vss tgate
Xm0_0_1 wn9 mux0_0 slot1 slotb1 vdd vss tgate
Xm0_0_2 wn17 mux0_0 slot2 slotb2 vdd vss tgate
Xm0_0_3 wn25 mux0_0 slot3 slotb3 vdd vss tgate
Xm0_0_4 wn33 mux0_0 slot4 slotb4 vdd vss tgate
Xm0_0_5 wn41 mux0_0 slot5 slotb5 vdd vss tgate
Xm0_0_6 wn49 mux0_0 slot6 slotb6 vdd vss tgate
Xm0_0_7 wn57 mux0_0 slot7 slotb7 vdd vss tgate
Xmi0_0 mux0_0 next0_0 vdd vss inv
Xf0_0 next0_0 ph0 b0_0 vdd vss dff

* driver 1, symbol 4j+1 in slot j
Xm1_1_0 wn2 mux1_1 late0 lateb0 vdd vss tgate
Xm1_1_1 wn10 mux1_1 late1 lateb1 vdd vss tgate
Xm1_1_2 wn18 mux1_1 late2 lateb2 vdd vss tgate
Xm1_1_3 wn26 mux1_1 late3 lateb3 vdd vss tgate
Xm1_1_4 wn34 mux1_1 late4 lateb4 vdd vss tgate
Xm1_1_5 wn42 mux1_1 late5 lateb5 vdd vss tgate
Xm1_1_6 wn50 mux1_1 late6 lateb6 vdd vss tgate
Xm1_1_7 wn58 mux1_1 late7 lateb7 vdd vss tgate
Xmi1_1 mux1_1 next1_1 vdd vss inv
Xf1_1 next1_1 ph1 b1_1 vdd vss dff
Xm0_1_0 wn3 mux0_1 late0 lateb0 vdd vss tgate
Xm0_1_1 wn11 mux0_1 late1 lateb1 vdd vss tgate
Xm0_1_2 wn19 mux0_1 late2 lateb2 vdd vss tgate
Xm0_1_3 wn27 mux0_1 late3 lateb3 vdd vss tgate
Xm0_1_4 wn35 mux0_1 late4 lateb4 vdd vss tgate
Xm0_1_5 wn43 mux0_1 late5 lateb5 vdd vss tgate
Xm0_1_6 wn51 mux0_1 late6 lateb6 vdd vss tgate
Xm0_1_7 wn59 mux0_1 late7 lateb7 vdd vss tgate
Xmi0_1 mux0_1 next0_1 vdd vss inv
Xf0_1 next0_1 ph1 b0_1 vdd vss dff

* driver 2, symbol 4j+2 in slot j
Xm1_2_0 wn4 mux1_2 late0 lateb0 vdd vss tgate
Xm1_2_1 wn12 mux1_2 late1 lateb1 vdd vss tgate
Xm1_2_2 wn20 mux1_2 late2 lateb2 vdd vss tgate
Xm1_2_3 wn28 mux1_2 late3 lateb3 vdd vss tgate
Xm1_2_4 wn36 mux1_2 late4 lateb4 vdd vss tgate
Xm1_2_5 wn44 mux1_2 late5 lateb5 vdd vss tgate
Xm1_2_6 wn52 mux1_2 late6 lateb6 vdd vss tgate
Xm1_2_7 wn60 mux1_2 late7 lateb7 vdd vss tgate
Xmi1_2 mux1_2 next1_2 vdd vss inv
Xf1_2 next1_2 ph2 b1_2 vdd vss dff
Xm0_2_0 wn5 mux0_2 late0 lateb0 vdd vss tgate
Xm0_2_1 wn13 mux0_2 late1 lateb1 vdd vss tgate
Xm0_2_2 wn21 mux0_2 late2 lateb2 vdd vss tgate
Xm0_2_3 wn29 mux0_2 late3 lateb3 vdd vss tgate
Xm0_2_4 wn37 mux0_2 late4 lateb4 vdd vss tgate
Xm0_2_5 wn45 mux0_2 late5 lateb5 vdd vss tgate
Xm0_2_6 wn53 mux0_2 late6 lateb6 vdd vss tgate
Xm0_2_7 wn61 mux0_2 late7 lateb7 vdd vss tgate
Xmi0_2 mux0_2 next0_2 vdd vss inv
Xf0_2 next0_2 ph2 b0_2 vdd vss dff

* driver 3 samples after the ring has moved on, so its inputs are rotated by one slot
Xm1_3_0 wn62 mux1_3 slot0 slotb0 vdd vss tgate
Xm1_3_1 wn6 mux1_3 slot1 slotb1 vdd vss tgate
Xm1_3_2 wn14 mux1_3 slot2 slotb2 vdd vss tgate
Xm1_3_3 wn22 mux1_3 slot3 slotb3 vdd vss tgate
Xm1_3_4 wn30 mux1_3 slot4 slotb4 vdd vss tgate
Xm1_3_5 wn38 mux1_3 slot5 slotb5 vdd vss tgate
Xm1_3_6 wn46 mux1_3 slot6 slotb6 vdd vss tgate
Xm1_3_7 wn54 mux1_3 slot7 slotb7 vdd vss tgate
Xmi1_3 mux1_3 next1_3 vdd vss inv
Xf1_3 next1_3 ph3 b1_3 vdd vss dff
Xm0_3_0 wn63 mux0_3 slot0 slotb0 vdd vss tgate
Xm0_3_1 wn7 mux0_3 slot1 slotb1 vdd vss tgate
Xm0_3_2 wn15 mux0_3 slot2 slotb2 vdd vss tgate
Xm0_3_3 wn23 mux0_3 slot3 slotb3 vdd vss tgate
Xm0_3_4 wn31 mux0_3 slot4 slotb4 vdd vss tgate
Xm0_3_5 wn39 mux0_3 slot5 slotb5 vdd vss tgate
Xm0_3_6 wn47 mux0_3 slot6 slotb6 vdd vss tgate
Xm0_3_7 wn55 mux0_3 slot7 slotb7 vdd vss tgate
Xmi0_3 mux0_3 next0_3 vdd vss inv
Xf0_3 next0_3 ph3 b0_3 vdd vss dff

Cw_open56 idle56 vss {cwire}
Cw_open7 idle7 vss {cwire}
Cw_open_a any_a vss {cwire}
Cw_ena_b shut_a vss {cwire}
Cw_ena open_a vss {cwire}
Cw_open12 idle12 vss {cwire}
Cw_enb open_b vss {cwire}
Cw_enb_b shut_b vss {cwire}
Cw_wn0 wn0 vss {cwire}
Cw_wn1 wn1 vss {cwire}
Cw_wn2 wn2 vss {cwire}
Cw_wn3 wn3 vss {cwire}
Cw_wn4 wn4 vss {cwire}
Cw_wn5 wn5 vss {cwire}
Cw_wn6 wn6 vss {cwire}
Cw_wn7 wn7 vss {cwire}
Cw_wn8 wn8 vss {cwire}
Cw_wn9 wn9 vss {cwire}
Cw_wn10 wn10 vss {cwire}
Cw_wn11 wn11 vss {cwire}
Cw_wn12 wn12 vss {cwire}
Cw_wn13 wn13 vss {cwire}
Cw_wn14 wn14 vss {cwire}
Cw_wn15 wn15 vss {cwire}
Cw_wn16 wn16 vss {cwire}
Cw_wn17 wn17 vss {cwire}
Cw_wn18 wn18 vss {cwire}
Cw_wn19 wn19 vss {cwire}
Cw_wn20 wn20 vss {cwire}
Cw_wn21 wn21 vss {cwire}
Cw_wn22 wn22 vss {cwire}
Cw_wn23 wn23 vss {cwire}
Cw_wn24 wn24 vss {cwire}
Cw_wn25 wn25 vss {cwire}
Cw_wn26 wn26 vss {cwire}
Cw_wn27 wn27 vss {cwire}
Cw_wn28 wn28 vss {cwire}
Cw_wn29 wn29 vss {cwire}
Cw_wn30 wn30 vss {cwire}
Cw_wn31 wn31 vss {cwire}
Cw_wn32 wn32 vss {cwire}
Cw_wn33 wn33 vss {cwire}
Cw_wn34 wn34 vss {cwire}
Cw_wn35 wn35 vss {cwire}
Cw_wn36 wn36 vss {cwire}
Cw_wn37 wn37 vss {cwire}
Cw_wn38 wn38 vss {cwire}
Cw_wn39 wn39 vss {cwire}
Cw_wn40 wn40 vss {cwire}
Cw_wn41 wn41 vss {cwire}
Cw_wn42 wn42 vss {cwire}
Cw_wn43 wn43 vss {cwire}
Cw_wn44 wn44 vss {cwire}
Cw_wn45 wn45 vss {cwire}
Cw_wn46 wn46 vss {cwire}
Cw_wn47 wn47 vss {cwire}
Cw_wn48 wn48 vss {cwire}
Cw_wn49 wn49 vss {cwire}
Cw_wn50 wn50 vss {cwire}
Cw_wn51 wn51 vss {cwire}
Cw_wn52 wn52 vss {cwire}
Cw_wn53 wn53 vss {cwire}
Cw_wn54 wn54 vss {cwire}
Cw_wn55 wn55 vss {cwire}
Cw_wn56 wn56 vss {cwire}
Cw_wn57 wn57 vss {cwire}
Cw_wn58 wn58 vss {cwire}
Cw_wn59 wn59 vss {cwire}
Cw_wn60 wn60 vss {cwire}
Cw_wn61 wn61 vss {cwire}
Cw_wn62 wn62 vss {cwire}
Cw_wn63 wn63 vss {cwire}
Cw_slotb0 slotb0 vss {cwire}
Cw_slotb1 slotb1 vss {cwire}
Cw_slotb2 slotb2 vss {cwire}
Cw_slotb3 slotb3 vss {cwire}
Cw_slotb4 slotb4 vss {cwire}
Cw_slotb5 slotb5 vss {cwire}
Cw_slotb6 slotb6 vss {cwire}
Cw_slotb7 slotb7 vss {cwire}
Cw_late0 late0 vss {cwire}
Cw_late1 late1 vss {cwire}
Cw_late2 late2 vss {cwire}
Cw_late3 late3 vss {cwire}
Cw_late4 late4 vss {cwire}
Cw_late5 late5 vss {cwire}
Cw_late6 late6 vss {cwire}
Cw_late7 late7 vss {cwire}
Cw_lateb0 lateb0 vss {cwire}
Cw_lateb1 lateb1 vss {cwire}
Cw_lateb2 lateb2 vss {cwire}
Cw_lateb3 lateb3 vss {cwire}
Cw_lateb4 lateb4 vss {cwire}
Cw_lateb5 lateb5 vss {cwire}
Cw_lateb6 lateb6 vss {cwire}
Cw_lateb7 lateb7 vss {cwire}
Cw_mux1_0 mux1_0 vss {cwire}
Cw_next1_0 next1_0 vss {cwire}
Cw_mux0_0 mux0_0 vss {cwire}
Cw_next0_0 next0_0 vss {cwire}
Cw_mux1_1 mux1_1 vss {cwire}
Cw_next1_1 next1_1 vss {cwire}
Cw_mux0_1 mux0_1 vss {cwire}
Cw_next0_1 next0_1 vss {cwire}
Cw_mux1_2 mux1_2 vss {cwire}
Cw_next1_2 next1_2 vss {cwire}
Cw_mux0_2 mux0_2 vss {cwire}
Cw_next0_2 next0_2 vss {cwire}
Cw_mux1_3 mux1_3 vss {cwire}
Cw_next1_3 next1_3 vss {cwire}
Cw_mux0_3 mux0_3 vss {cwire}
Cw_next0_3 next0_3 vss {cwire}
.ends
