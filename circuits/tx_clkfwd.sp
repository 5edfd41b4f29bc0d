.subckt tx_clkfwd ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 clk_en tail_b1_0 tail_b0_0 tail_b1_1 tail_b0_1 tail_b1_2 tail_b0_2 tail_b1_3 tail_b0_3 clkp clkn vdd vss
* the same legs and gates as one main module at half current, with data fixed at 11 00 11 00

* half-UI interpolators
* weights nearer 1:1 leave a flat step at the crossing, so each blend is restored by an inverter before the gates
Nq0na mq0 ph0 vss vss nmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nq0pa mq0 ph0 vdd vdd pmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nq0nb mq0 ph1 vss vss nmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nq0pb mq0 ph1 vdd vdd pmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nq0nr q0 mq0 vss vss nmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nq0pr q0 mq0 vdd vdd pmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nqb0na mqb0 phb0 vss vss nmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nqb0pa mqb0 phb0 vdd vdd pmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nqb0nb mqb0 phb1 vss vss nmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nqb0pb mqb0 phb1 vdd vdd pmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nqb0nr qb0 mqb0 vss vss nmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nqb0pr qb0 mqb0 vdd vdd pmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nq1na mq1 ph1 vss vss nmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nq1pa mq1 ph1 vdd vdd pmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nq1nb mq1 ph2 vss vss nmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nq1pb mq1 ph2 vdd vdd pmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nq1nr q1 mq1 vss vss nmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nq1pr q1 mq1 vdd vdd pmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nqb1na mqb1 phb1 vss vss nmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nqb1pa mqb1 phb1 vdd vdd pmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nqb1nb mqb1 phb2 vss vss nmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nqb1pb mqb1 phb2 vdd vdd pmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nqb1nr qb1 mqb1 vss vss nmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nqb1pr qb1 mqb1 vdd vdd pmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nq2na mq2 ph2 vss vss nmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nq2pa mq2 ph2 vdd vdd pmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nq2nb mq2 ph3 vss vss nmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nq2pb mq2 ph3 vdd vdd pmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nq2nr q2 mq2 vss vss nmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nq2pr q2 mq2 vdd vdd pmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nqb2na mqb2 phb2 vss vss nmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nqb2pa mqb2 phb2 vdd vdd pmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nqb2nb mqb2 phb3 vss vss nmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nqb2pb mqb2 phb3 vdd vdd pmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nqb2nr qb2 mqb2 vss vss nmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nqb2pr qb2 mqb2 vdd vdd pmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nq3na mq3 ph3 vss vss nmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nq3pa mq3 ph3 vdd vdd pmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nq3nb mq3 ph0 vss vss nmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nq3pb mq3 ph0 vdd vdd pmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nq3nr q3 mq3 vss vss nmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nq3pr q3 mq3 vdd vdd pmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nqb3na mqb3 phb3 vss vss nmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nqb3pa mqb3 phb3 vdd vdd pmos_lvt l=21n nfin=2 $ early phase at 2:1 pulls the blend forward by the delay of the blend and its restoring inverter
Nqb3nb mqb3 phb0 vss vss nmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nqb3pb mqb3 phb0 vdd vdd pmos_lvt l=21n nfin=1 $ late phase, weaker side of the blend
Nqb3nr qb3 mqb3 vss vss nmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs
Nqb3pr qb3 mqb3 vdd vdd pmos_lvt l=21n nfin=2 $ restores the blended edge, drives two gate inputs

* window 0, positive half cycle
Nna1_0 y1_0 q0 s1_0 vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnb1_0 s1_0 qb1 t1_0 vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnd1_0 t1_0 clk_en vss vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnz1_0 t1_0 vss vss vss nmos_lvt l=21n nfin=6 $ off, kept so the stack loads as in the data gate
Npa1_0 y1_0 q0 vdd vdd pmos_lvt l=21n nfin=2 $ as the data gate
Npb1_0 y1_0 qb1 vdd vdd pmos_lvt l=21n nfin=2 $ as the data gate
Npd1_0 y1_0 clk_en c1_0 vdd pmos_lvt l=21n nfin=4 $ two-high stack doubled
Npz1_0 c1_0 vss vdd vdd pmos_lvt l=21n nfin=4 $ always on, as the data gate in normal mode
Nno1_0 g1_0 y1_0 vss vss nmos_lvt l=21n nfin=16 $ fanout of about eight into the leg gate
Npo1_0 g1_0 y1_0 vdd vdd pmos_lvt l=21n nfin=16 $ fanout of about eight into the leg gate
Nna0_0 y0_0 q0 s0_0 vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnb0_0 s0_0 qb1 t0_0 vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnd0_0 t0_0 clk_en vss vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnz0_0 t0_0 vss vss vss nmos_lvt l=21n nfin=3 $ off, kept so the stack loads as in the data gate
Npa0_0 y0_0 q0 vdd vdd pmos_lvt l=21n nfin=1 $ as the data gate
Npb0_0 y0_0 qb1 vdd vdd pmos_lvt l=21n nfin=1 $ as the data gate
Npd0_0 y0_0 clk_en c0_0 vdd pmos_lvt l=21n nfin=2 $ two-high stack doubled
Npz0_0 c0_0 vss vdd vdd pmos_lvt l=21n nfin=2 $ always on, as the data gate in normal mode
Nno0_0 g0_0 y0_0 vss vss nmos_lvt l=21n nfin=8 $ fanout of about eight into the leg gate
Npo0_0 g0_0 y0_0 vdd vdd pmos_lvt l=21n nfin=8 $ fanout of about eight into the leg gate
Nson1_0 clkn g1_0 tail_b1_0 vss nmos_slvt l=21n nfin=256 $ half of the main b1 switch, same density
Nsoff1_0 clkp vss tail_b1_0 vss nmos_slvt l=21n nfin=256 $ off side kept for the same output load
Nson0_0 clkn g0_0 tail_b0_0 vss nmos_slvt l=21n nfin=128 $ half of the main b0 switch, same density
Nsoff0_0 clkp vss tail_b0_0 vss nmos_slvt l=21n nfin=128 $ off side kept for the same output load

* window 1, negative half cycle
Nna1_1 y1_1 q1 s1_1 vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnb1_1 s1_1 qb2 t1_1 vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnd1_1 t1_1 clk_en vss vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnz1_1 t1_1 vss vss vss nmos_lvt l=21n nfin=6 $ off, kept so the stack loads as in the data gate
Npa1_1 y1_1 q1 vdd vdd pmos_lvt l=21n nfin=2 $ as the data gate
Npb1_1 y1_1 qb2 vdd vdd pmos_lvt l=21n nfin=2 $ as the data gate
Npd1_1 y1_1 clk_en c1_1 vdd pmos_lvt l=21n nfin=4 $ two-high stack doubled
Npz1_1 c1_1 vss vdd vdd pmos_lvt l=21n nfin=4 $ always on, as the data gate in normal mode
Nno1_1 g1_1 y1_1 vss vss nmos_lvt l=21n nfin=16 $ fanout of about eight into the leg gate
Npo1_1 g1_1 y1_1 vdd vdd pmos_lvt l=21n nfin=16 $ fanout of about eight into the leg gate
Nna0_1 y0_1 q1 s0_1 vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnb0_1 s0_1 qb2 t0_1 vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnd0_1 t0_1 clk_en vss vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnz0_1 t0_1 vss vss vss nmos_lvt l=21n nfin=3 $ off, kept so the stack loads as in the data gate
Npa0_1 y0_1 q1 vdd vdd pmos_lvt l=21n nfin=1 $ as the data gate
Npb0_1 y0_1 qb2 vdd vdd pmos_lvt l=21n nfin=1 $ as the data gate
Npd0_1 y0_1 clk_en c0_1 vdd pmos_lvt l=21n nfin=2 $ two-high stack doubled
Npz0_1 c0_1 vss vdd vdd pmos_lvt l=21n nfin=2 $ always on, as the data gate in normal mode
Nno0_1 g0_1 y0_1 vss vss nmos_lvt l=21n nfin=8 $ fanout of about eight into the leg gate
Npo0_1 g0_1 y0_1 vdd vdd pmos_lvt l=21n nfin=8 $ fanout of about eight into the leg gate
Nson1_1 clkp g1_1 tail_b1_1 vss nmos_slvt l=21n nfin=256 $ half of the main b1 switch, same density
Nsoff1_1 clkn vss tail_b1_1 vss nmos_slvt l=21n nfin=256 $ off side kept for the same output load
Nson0_1 clkp g0_1 tail_b0_1 vss nmos_slvt l=21n nfin=128 $ half of the main b0 switch, same density
Nsoff0_1 clkn vss tail_b0_1 vss nmos_slvt l=21n nfin=128 $ off side kept for the same output load

* window 2, positive half cycle
Nna1_2 y1_2 q2 s1_2 vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnb1_2 s1_2 qb3 t1_2 vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnd1_2 t1_2 clk_en vss vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnz1_2 t1_2 vss vss vss nmos_lvt l=21n nfin=6 $ off, kept so the stack loads as in the data gate
Npa1_2 y1_2 q2 vdd vdd pmos_lvt l=21n nfin=2 $ as the data gate
Npb1_2 y1_2 qb3 vdd vdd pmos_lvt l=21n nfin=2 $ as the data gate
Npd1_2 y1_2 clk_en c1_2 vdd pmos_lvt l=21n nfin=4 $ two-high stack doubled
Npz1_2 c1_2 vss vdd vdd pmos_lvt l=21n nfin=4 $ always on, as the data gate in normal mode
Nno1_2 g1_2 y1_2 vss vss nmos_lvt l=21n nfin=16 $ fanout of about eight into the leg gate
Npo1_2 g1_2 y1_2 vdd vdd pmos_lvt l=21n nfin=16 $ fanout of about eight into the leg gate
Nna0_2 y0_2 q2 s0_2 vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnb0_2 s0_2 qb3 t0_2 vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnd0_2 t0_2 clk_en vss vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnz0_2 t0_2 vss vss vss nmos_lvt l=21n nfin=3 $ off, kept so the stack loads as in the data gate
Npa0_2 y0_2 q2 vdd vdd pmos_lvt l=21n nfin=1 $ as the data gate
Npb0_2 y0_2 qb3 vdd vdd pmos_lvt l=21n nfin=1 $ as the data gate
Npd0_2 y0_2 clk_en c0_2 vdd pmos_lvt l=21n nfin=2 $ two-high stack doubled
Npz0_2 c0_2 vss vdd vdd pmos_lvt l=21n nfin=2 $ always on, as the data gate in normal mode
Nno0_2 g0_2 y0_2 vss vss nmos_lvt l=21n nfin=8 $ fanout of about eight into the leg gate
Npo0_2 g0_2 y0_2 vdd vdd pmos_lvt l=21n nfin=8 $ fanout of about eight into the leg gate
Nson1_2 clkn g1_2 tail_b1_2 vss nmos_slvt l=21n nfin=256 $ half of the main b1 switch, same density
Nsoff1_2 clkp vss tail_b1_2 vss nmos_slvt l=21n nfin=256 $ off side kept for the same output load
Nson0_2 clkn g0_2 tail_b0_2 vss nmos_slvt l=21n nfin=128 $ half of the main b0 switch, same density
Nsoff0_2 clkp vss tail_b0_2 vss nmos_slvt l=21n nfin=128 $ off side kept for the same output load

* window 3, negative half cycle
Nna1_3 y1_3 q3 s1_3 vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnb1_3 s1_3 qb0 t1_3 vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnd1_3 t1_3 clk_en vss vss nmos_lvt l=21n nfin=6 $ as the data gate, three-high stack tripled
Nnz1_3 t1_3 vss vss vss nmos_lvt l=21n nfin=6 $ off, kept so the stack loads as in the data gate
Npa1_3 y1_3 q3 vdd vdd pmos_lvt l=21n nfin=2 $ as the data gate
Npb1_3 y1_3 qb0 vdd vdd pmos_lvt l=21n nfin=2 $ as the data gate
Npd1_3 y1_3 clk_en c1_3 vdd pmos_lvt l=21n nfin=4 $ two-high stack doubled
Npz1_3 c1_3 vss vdd vdd pmos_lvt l=21n nfin=4 $ always on, as the data gate in normal mode
Nno1_3 g1_3 y1_3 vss vss nmos_lvt l=21n nfin=16 $ fanout of about eight into the leg gate
Npo1_3 g1_3 y1_3 vdd vdd pmos_lvt l=21n nfin=16 $ fanout of about eight into the leg gate
Nna0_3 y0_3 q3 s0_3 vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnb0_3 s0_3 qb0 t0_3 vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnd0_3 t0_3 clk_en vss vss nmos_lvt l=21n nfin=3 $ as the data gate, three-high stack tripled
Nnz0_3 t0_3 vss vss vss nmos_lvt l=21n nfin=3 $ off, kept so the stack loads as in the data gate
Npa0_3 y0_3 q3 vdd vdd pmos_lvt l=21n nfin=1 $ as the data gate
Npb0_3 y0_3 qb0 vdd vdd pmos_lvt l=21n nfin=1 $ as the data gate
Npd0_3 y0_3 clk_en c0_3 vdd pmos_lvt l=21n nfin=2 $ two-high stack doubled
Npz0_3 c0_3 vss vdd vdd pmos_lvt l=21n nfin=2 $ always on, as the data gate in normal mode
Nno0_3 g0_3 y0_3 vss vss nmos_lvt l=21n nfin=8 $ fanout of about eight into the leg gate
Npo0_3 g0_3 y0_3 vdd vdd pmos_lvt l=21n nfin=8 $ fanout of about eight into the leg gate
Nson1_3 clkp g1_3 tail_b1_3 vss nmos_slvt l=21n nfin=256 $ half of the main b1 switch, same density
Nsoff1_3 clkn vss tail_b1_3 vss nmos_slvt l=21n nfin=256 $ off side kept for the same output load
Nson0_3 clkp g0_3 tail_b0_3 vss nmos_slvt l=21n nfin=128 $ half of the main b0 switch, same density
Nsoff0_3 clkn vss tail_b0_3 vss nmos_slvt l=21n nfin=128 $ off side kept for the same output load

Cw_mq0 mq0 vss {cwire}
Cw_mqb0 mqb0 vss {cwire}
Cw_mq1 mq1 vss {cwire}
Cw_mqb1 mqb1 vss {cwire}
Cw_mq2 mq2 vss {cwire}
Cw_mqb2 mqb2 vss {cwire}
Cw_mq3 mq3 vss {cwire}
Cw_mqb3 mqb3 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_qb0 qb0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_qb3 qb3 vss {cwire}
Cw_y1_0 y1_0 vss {cwire}
Cw_s1_0 s1_0 vss {cwire}
Cw_t1_0 t1_0 vss {cwire}
Cw_c1_0 c1_0 vss {cwire}
Cw_g1_0 g1_0 vss {cwire}
Cw_y0_0 y0_0 vss {cwire}
Cw_s0_0 s0_0 vss {cwire}
Cw_t0_0 t0_0 vss {cwire}
Cw_c0_0 c0_0 vss {cwire}
Cw_g0_0 g0_0 vss {cwire}
Cw_y1_1 y1_1 vss {cwire}
Cw_s1_1 s1_1 vss {cwire}
Cw_t1_1 t1_1 vss {cwire}
Cw_c1_1 c1_1 vss {cwire}
Cw_g1_1 g1_1 vss {cwire}
Cw_y0_1 y0_1 vss {cwire}
Cw_s0_1 s0_1 vss {cwire}
Cw_t0_1 t0_1 vss {cwire}
Cw_c0_1 c0_1 vss {cwire}
Cw_g0_1 g0_1 vss {cwire}
Cw_y1_2 y1_2 vss {cwire}
Cw_s1_2 s1_2 vss {cwire}
Cw_t1_2 t1_2 vss {cwire}
Cw_c1_2 c1_2 vss {cwire}
Cw_g1_2 g1_2 vss {cwire}
Cw_y0_2 y0_2 vss {cwire}
Cw_s0_2 s0_2 vss {cwire}
Cw_t0_2 t0_2 vss {cwire}
Cw_c0_2 c0_2 vss {cwire}
Cw_g0_2 g0_2 vss {cwire}
Cw_y1_3 y1_3 vss {cwire}
Cw_s1_3 s1_3 vss {cwire}
Cw_t1_3 t1_3 vss {cwire}
Cw_c1_3 c1_3 vss {cwire}
Cw_g1_3 g1_3 vss {cwire}
Cw_y0_3 y0_3 vss {cwire}
Cw_s0_3 s0_3 vss {cwire}
Cw_t0_3 t0_3 vss {cwire}
Cw_c0_3 c0_3 vss {cwire}
Cw_g0_3 g0_3 vss {cwire}
.ends
