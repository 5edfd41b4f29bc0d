.subckt rx_des rmsb0 rmsb1 rmsb2 rmsb3 rlsb0 rlsb1 rlsb2 rlsb3 slot0 slot1 slot2 slot3 slot4 slot5
+ slot6 slot7 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23
+ w24 w25 w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46 w47
+ w48 w49 w50 w51 w52 w53 w54 w55 w56 w57 w58 w59 w60 w61 w62 w63 vdd vss

* slot drivers, eight latch clocks each
Xd0a slot0 en0b vdd vss inv nf=1
Xd0b en0b en0 vdd vss inv nf=4
Xd1a slot1 en1b vdd vss inv nf=1
Xd1b en1b en1 vdd vss inv nf=4
Xd2a slot2 en2b vdd vss inv nf=1
Xd2b en2b en2 vdd vss inv nf=4
Xd3a slot3 en3b vdd vss inv nf=1
Xd3b en3b en3 vdd vss inv nf=4
Xd4a slot4 en4b vdd vss inv nf=1
Xd4b en4b en4 vdd vss inv nf=4
Xd5a slot5 en5b vdd vss inv nf=1
Xd5b en5b en5 vdd vss inv nf=4
Xd6a slot6 en6b vdd vss inv nf=1
Xd6b en6b en6 vdd vss inv nf=4
Xd7a slot7 en7b vdd vss inv nf=1
Xd7b en7b en7 vdd vss inv nf=4

* word position s takes the four symbols of its slot, msb at bit 2k
Xm00 rmsb0 en0 w0 vdd vss latch
Xl00 rlsb0 en0 w1 vdd vss latch
Xm01 rmsb1 en0 w2 vdd vss latch
Xl01 rlsb1 en0 w3 vdd vss latch
Xm02 rmsb2 en0 w4 vdd vss latch
Xl02 rlsb2 en0 w5 vdd vss latch
Xm03 rmsb3 en0 w6 vdd vss latch
Xl03 rlsb3 en0 w7 vdd vss latch

Xm10 rmsb0 en1 w8 vdd vss latch
Xl10 rlsb0 en1 w9 vdd vss latch
Xm11 rmsb1 en1 w10 vdd vss latch
Xl11 rlsb1 en1 w11 vdd vss latch
Xm12 rmsb2 en1 w12 vdd vss latch
Xl12 rlsb2 en1 w13 vdd vss latch
Xm13 rmsb3 en1 w14 vdd vss latch
Xl13 rlsb3 en1 w15 vdd vss latch

Xm20 rmsb0 en2 w16 vdd vss latch
Xl20 rlsb0 en2 w17 vdd vss latch
Xm21 rmsb1 en2 w18 vdd vss latch
Xl21 rlsb1 en2 w19 vdd vss latch
Xm22 rmsb2 en2 w20 vdd vss latch
Xl22 rlsb2 en2 w21 vdd vss latch
Xm23 rmsb3 en2 w22 vdd vss latch
Xl23 rlsb3 en2 w23 vdd vss latch

Xm30 rmsb0 en3 w24 vdd vss latch
Xl30 rlsb0 en3 w25 vdd vss latch
Xm31 rmsb1 en3 w26 vdd vss latch
Xl31 rlsb1 en3 w27 vdd vss latch
Xm32 rmsb2 en3 w28 vdd vss latch
Xl32 rlsb2 en3 w29 vdd vss latch
Xm33 rmsb3 en3 w30 vdd vss latch
Xl33 rlsb3 en3 w31 vdd vss latch

Xm40 rmsb0 en4 w32 vdd vss latch
Xl40 rlsb0 en4 w33 vdd vss latch
Xm41 rmsb1 en4 w34 vdd vss latch
Xl41 rlsb1 en4 w35 vdd vss latch
Xm42 rmsb2 en4 w36 vdd vss latch
Xl42 rlsb2 en4 w37 vdd vss latch
Xm43 rmsb3 en4 w38 vdd vss latch
Xl43 rlsb3 en4 w39 vdd vss latch

Xm50 rmsb0 en5 w40 vdd vss latch
Xl50 rlsb0 en5 w41 vdd vss latch
Xm51 rmsb1 en5 w42 vdd vss latch
Xl51 rlsb1 en5 w43 vdd vss latch
Xm52 rmsb2 en5 w44 vdd vss latch
Xl52 rlsb2 en5 w45 vdd vss latch
Xm53 rmsb3 en5 w46 vdd vss latch
Xl53 rlsb3 en5 w47 vdd vss latch

Xm60 rmsb0 en6 w48 vdd vss latch
Xl60 rlsb0 en6 w49 vdd vss latch
Xm61 rmsb1 en6 w50 vdd vss latch
Xl61 rlsb1 en6 w51 vdd vss latch
Xm62 rmsb2 en6 w52 vdd vss latch
Xl62 rlsb2 en6 w53 vdd vss latch
Xm63 rmsb3 en6 w54 vdd vss latch
Xl63 rlsb3 en6 w55 vdd vss latch

Xm70 rmsb0 en7 w56 vdd vss latch
Xl70 rlsb0 en7 w57 vdd vss latch
Xm71 rmsb1 en7 w58 vdd vss latch
Xl71 rlsb1 en7 w59 vdd vss latch
Xm72 rmsb2 en7 w60 vdd vss latch
Xl72 rlsb2 en7 w61 vdd vss latch
Xm73 rmsb3 en7 w62 vdd vss latch
Xl73 rlsb3 en7 w63 vdd vss latch

Cw_en0b en0b vss {cwire}
Cw_en0 en0 vss {cwire}
Cw_en1b en1b vss {cwire}
Cw_en1 en1 vss {cwire}
Cw_en2b en2b vss {cwire}
Cw_en2 en2 vss {cwire}
Cw_en3b en3b vss {cwire}
Cw_en3 en3 vss {cwire}
Cw_en4b en4b vss {cwire}
Cw_en4 en4 vss {cwire}
Cw_en5b en5b vss {cwire}
Cw_en5 en5 vss {cwire}
Cw_en6b en6b vss {cwire}
Cw_en6 en6 vss {cwire}
Cw_en7b en7b vss {cwire}
Cw_en7 en7 vss {cwire}
.ends
