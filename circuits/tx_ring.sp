.subckt tx_ring ph0 rst slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 wclk_tx vdd vss

* first stage loads a token only when slots 0 to 6 are empty
Xn01 slot0 slot1 empty01 vdd vss nor2
Xn23 slot2 slot3 empty23 vdd vss nor2
Xn45 slot4 slot5 empty45 vdd vss nor2
Xn6 slot6 empty6 vdd vss inv
Xa03 empty01 empty23 full03 vdd vss nand2
Xa46 empty45 empty6 full46 vdd vss nand2
Xload full03 full46 first vdd vss nor2

* ring
Xs0 first ph0 rst slot0 vdd vss dffr
Xs1 slot0 ph0 rst slot1 vdd vss dffr
Xs2 slot1 ph0 rst slot2 vdd vss dffr
Xs3 slot2 ph0 rst slot3 vdd vss dffr
Xs4 slot3 ph0 rst slot4 vdd vss dffr
Xs5 slot4 ph0 rst slot5 vdd vss dffr
Xs6 slot5 ph0 rst slot6 vdd vss dffr
Xs7 slot6 ph0 rst slot7 vdd vss dffr

* word clock, high in slots 4 to 7
Xw34 slot3 slot4 empty34 vdd vss nor2
Xw56 slot5 slot6 empty56 vdd vss nor2
Xwnext empty34 empty56 word_next vdd vss nand2
Xw word_next ph0 rst word_q vdd vss dffr
Xwb1 word_q word_qb vdd vss inv nf=2 $ light load, one inverter
Xwb2 word_qb wclk_tx vdd vss inv nf=6 $ root buffer of the logic clock tree

Cw_empty01 empty01 vss {cwire}
Cw_empty23 empty23 vss {cwire}
Cw_empty45 empty45 vss {cwire}
Cw_empty6 empty6 vss {cwire}
Cw_full03 full03 vss {cwire}
Cw_full46 full46 vss {cwire}
Cw_first first vss {cwire}
Cw_empty34 empty34 vss {cwire}
Cw_empty56 empty56 vss {cwire}
Cw_word_next word_next vss {cwire}
Cw_word_q word_q vss {cwire}
Cw_word_qb word_qb vss {cwire}
.ends
