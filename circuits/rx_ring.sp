.subckt rx_ring ring_clk rst slot0 slot1 slot2 slot3 slot4 slot5 slot6 slot7 vdd vss

* the ring steps on the falling edge of ring_clk, half a period away from the
* retimed data, which change on the rising edge of phase 0
Xck ring_clk clkb vdd vss inv nf=4

* a token enters slot0 only when slot0..slot6 are all clear, which also
* removes extra tokens within one turn
Xn01 slot0 slot1 n01 vdd vss nor2 nf=1
Xn23 slot2 slot3 n23 vdd vss nor2 nf=1
Xn45 slot4 slot5 n45 vdd vss nor2 nf=1
Xi6 slot6 n6 vdd vss inv nf=1
Xa03 n01 n23 a03 vdd vss nand2 nf=1
Xa46 n45 n6 a46 vdd vss nand2 nf=1
Xent a03 a46 enter vdd vss nor2 nf=1

* slot flops
Xs0 enter clkb rst slot0 vdd vss dffr
Xs1 slot0 clkb rst slot1 vdd vss dffr
Xs2 slot1 clkb rst slot2 vdd vss dffr
Xs3 slot2 clkb rst slot3 vdd vss dffr
Xs4 slot3 clkb rst slot4 vdd vss dffr
Xs5 slot4 clkb rst slot5 vdd vss dffr
Xs6 slot5 clkb rst slot6 vdd vss dffr
Xs7 slot6 clkb rst slot7 vdd vss dffr

Cw_clkb clkb vss {cwire}
Cw_n01 n01 vss {cwire}
Cw_n23 n23 vss {cwire}
Cw_n45 n45 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_a03 a03 vss {cwire}
Cw_a46 a46 vss {cwire}
Cw_enter enter vss {cwire}
.ends
