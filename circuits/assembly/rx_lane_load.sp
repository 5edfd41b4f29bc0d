.subckt rx_lane_load ph0 ph1 ph2 ph3 vdd vss lanes=1

* input inverter and first stage of each phase of dly_line
* lanes > 1 stands for that many lanes in parallel, which is exact because their nets move together
Xi0 ph0 a0 vdd vss inv nf={2*lanes}
Xi1 ph1 a1 vdd vss inv nf={2*lanes}
Xi2 ph2 a2 vdd vss inv nf={2*lanes}
Xi3 ph3 a3 vdd vss inv nf={2*lanes}
Xs0 a0 n0 vdd vss inv nf={4*lanes}
Xs1 a1 n1 vdd vss inv nf={4*lanes}
Xs2 a2 n2 vdd vss inv nf={4*lanes}
Xs3 a3 n3 vdd vss inv nf={4*lanes}

Cw_a0 a0 vss {cwire*lanes}
Cw_a1 a1 vss {cwire*lanes}
Cw_a2 a2 vss {cwire*lanes}
Cw_a3 a3 vss {cwire*lanes}
Cw_n0 n0 vss {cwire*lanes}
Cw_n1 n1 vss {cwire*lanes}
Cw_n2 n2 vss {cwire*lanes}
Cw_n3 n3 vss {cwire*lanes}
.ends
