.subckt rx_lane_load ph0 ph1 ph2 ph3 vdd vss

* input inverter and first stage of each phase of dly_line
Xi0 ph0 a0 vdd vss inv nf=2
Xi1 ph1 a1 vdd vss inv nf=2
Xi2 ph2 a2 vdd vss inv nf=2
Xi3 ph3 a3 vdd vss inv nf=2
Xs0 a0 n0 vdd vss inv nf=2
Xs1 a1 n1 vdd vss inv nf=2
Xs2 a2 n2 vdd vss inv nf=2
Xs3 a3 n3 vdd vss inv nf=2

Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
.ends
