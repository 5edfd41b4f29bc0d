.subckt tx_clkfwd ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 clk_en tail_b1_0 tail_b0_0 tail_b1_1 tail_b0_1 tail_b1_2 tail_b0_2 tail_b1_3 tail_b0_3 clkp clkn vdd vss
* the same legs as one main module at half current, with data fixed at 11 00 11 00
* the gates are four times the data gate and the blends eight times their first size, to keep mismatch
* off the clock's duty cycle and the alternation of its periods, which the RX divider turns into skew

* half-UI interpolators
* weights nearer 1:1 leave a flat step at the crossing, so each blend is restored by an inverter before the gates
Nq0na mq0 ph0 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nq0pa mq0 ph0 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nq0nb mq0 ph1 vss vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nq0pb mq0 ph1 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nq0nr q0 mq0 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nq0pr q0 mq0 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nqb0na mqb0 phb0 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nqb0pa mqb0 phb0 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nqb0nb mqb0 phb1 vss vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nqb0pb mqb0 phb1 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nqb0nr qb0 mqb0 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nqb0pr qb0 mqb0 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nq1na mq1 ph1 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nq1pa mq1 ph1 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nq1nb mq1 ph2 vss vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nq1pb mq1 ph2 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nq1nr q1 mq1 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nq1pr q1 mq1 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nqb1na mqb1 phb1 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nqb1pa mqb1 phb1 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nqb1nb mqb1 phb2 vss vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nqb1pb mqb1 phb2 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nqb1nr qb1 mqb1 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nqb1pr qb1 mqb1 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nq2na mq2 ph2 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nq2pa mq2 ph2 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nq2nb mq2 ph3 vss vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nq2pb mq2 ph3 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nq2nr q2 mq2 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nq2pr q2 mq2 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nqb2na mqb2 phb2 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nqb2pa mqb2 phb2 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nqb2nb mqb2 phb3 vss vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nqb2pb mqb2 phb3 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nqb2nr qb2 mqb2 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nqb2pr qb2 mqb2 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nq3na mq3 ph3 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nq3pa mq3 ph3 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nq3nb mq3 ph0 vss vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nq3pb mq3 ph0 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nq3nr q3 mq3 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nq3pr q3 mq3 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nqb3na mqb3 phb3 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nqb3pa mqb3 phb3 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ early phase at 2:1 pulls the blend forward; eight fins for each of the first cut's, whose ratioed blend moved the edges by 3.5 ps sigma at ss_hot
Nqb3nb mqb3 phb0 vss vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nqb3pb mqb3 phb0 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ late phase, weaker side of the blend, scaled with the early side
Nqb3nr qb3 mqb3 vss vss nmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins
Nqb3pr qb3 mqb3 vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ restores the blended edge into the window's two gates, 48 fins

* window 0, positive half cycle
Nna1_0 y1_0 q0 s1_0 vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnb1_0 s1_0 qb1 t1_0 vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnd1_0 t1_0 clk_en vss vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnz1_0 t1_0 vss vss vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ off, kept so the stack loads as the data gate's
Npa1_0 y1_0 q0 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ four times the data gate
Npb1_0 y1_0 qb1 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ four times the data gate
Npd1_0 y1_0 clk_en c1_0 vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ two-high stack, four times the data gate
Npz1_0 c1_0 vss vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ always on, as the data gate in normal mode
Nno1_0 g1_0 y1_0 vss vss nmos_lvt l=21n nfin=64 asej=5.7024e-14 adej=5.7024e-14 psej=3.522e-06 pdej=3.522e-06 $ fanout of four into the 256-fin switch, so the window's edge is short against its mismatch
Npo1_0 g1_0 y1_0 vdd vdd pmos_lvt l=21n nfin=64 asej=5.7024e-14 adej=5.7024e-14 psej=3.522e-06 pdej=3.522e-06 $ fanout of four into the 256-fin switch, so the window's edge is short against its mismatch
Nna0_0 y0_0 q0 s0_0 vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnb0_0 s0_0 qb1 t0_0 vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnd0_0 t0_0 clk_en vss vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnz0_0 t0_0 vss vss vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ off, kept so the stack loads as the data gate's
Npa0_0 y0_0 q0 vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ four times the data gate
Npb0_0 y0_0 qb1 vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ four times the data gate
Npd0_0 y0_0 clk_en c0_0 vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ two-high stack, four times the data gate
Npz0_0 c0_0 vss vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ always on, as the data gate in normal mode
Nno0_0 g0_0 y0_0 vss vss nmos_lvt l=21n nfin=32 asej=2.8512e-14 adej=2.8512e-14 psej=1.794e-06 pdej=1.794e-06 $ fanout of four into the 128-fin switch, so the window's edge is short against its mismatch
Npo0_0 g0_0 y0_0 vdd vdd pmos_lvt l=21n nfin=32 asej=2.8512e-14 adej=2.8512e-14 psej=1.794e-06 pdej=1.794e-06 $ fanout of four into the 128-fin switch, so the window's edge is short against its mismatch
Nson1_0 clkn g1_0 tail_b1_0 vss nmos_slvt l=21n nfin=256 asej=2.28096e-13 adej=2.28096e-13 psej=1.389e-05 pdej=1.389e-05 $ half of the main b1 switch, same density
Nsoff1_0 clkp vss tail_b1_0 vss nmos_slvt l=21n nfin=256 asej=2.28096e-13 adej=2.28096e-13 psej=1.389e-05 pdej=1.389e-05 $ off side kept for the same output load
Nson0_0 clkn g0_0 tail_b0_0 vss nmos_slvt l=21n nfin=128 asej=1.14048e-13 adej=1.14048e-13 psej=6.978e-06 pdej=6.978e-06 $ half of the main b0 switch, same density
Nsoff0_0 clkp vss tail_b0_0 vss nmos_slvt l=21n nfin=128 asej=1.14048e-13 adej=1.14048e-13 psej=6.978e-06 pdej=6.978e-06 $ off side kept for the same output load

* window 1, negative half cycle
Nna1_1 y1_1 q1 s1_1 vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnb1_1 s1_1 qb2 t1_1 vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnd1_1 t1_1 clk_en vss vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnz1_1 t1_1 vss vss vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ off, kept so the stack loads as the data gate's
Npa1_1 y1_1 q1 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ four times the data gate
Npb1_1 y1_1 qb2 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ four times the data gate
Npd1_1 y1_1 clk_en c1_1 vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ two-high stack, four times the data gate
Npz1_1 c1_1 vss vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ always on, as the data gate in normal mode
Nno1_1 g1_1 y1_1 vss vss nmos_lvt l=21n nfin=64 asej=5.7024e-14 adej=5.7024e-14 psej=3.522e-06 pdej=3.522e-06 $ fanout of four into the 256-fin switch, so the window's edge is short against its mismatch
Npo1_1 g1_1 y1_1 vdd vdd pmos_lvt l=21n nfin=64 asej=5.7024e-14 adej=5.7024e-14 psej=3.522e-06 pdej=3.522e-06 $ fanout of four into the 256-fin switch, so the window's edge is short against its mismatch
Nna0_1 y0_1 q1 s0_1 vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnb0_1 s0_1 qb2 t0_1 vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnd0_1 t0_1 clk_en vss vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnz0_1 t0_1 vss vss vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ off, kept so the stack loads as the data gate's
Npa0_1 y0_1 q1 vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ four times the data gate
Npb0_1 y0_1 qb2 vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ four times the data gate
Npd0_1 y0_1 clk_en c0_1 vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ two-high stack, four times the data gate
Npz0_1 c0_1 vss vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ always on, as the data gate in normal mode
Nno0_1 g0_1 y0_1 vss vss nmos_lvt l=21n nfin=32 asej=2.8512e-14 adej=2.8512e-14 psej=1.794e-06 pdej=1.794e-06 $ fanout of four into the 128-fin switch, so the window's edge is short against its mismatch
Npo0_1 g0_1 y0_1 vdd vdd pmos_lvt l=21n nfin=32 asej=2.8512e-14 adej=2.8512e-14 psej=1.794e-06 pdej=1.794e-06 $ fanout of four into the 128-fin switch, so the window's edge is short against its mismatch
Nson1_1 clkp g1_1 tail_b1_1 vss nmos_slvt l=21n nfin=256 asej=2.28096e-13 adej=2.28096e-13 psej=1.389e-05 pdej=1.389e-05 $ half of the main b1 switch, same density
Nsoff1_1 clkn vss tail_b1_1 vss nmos_slvt l=21n nfin=256 asej=2.28096e-13 adej=2.28096e-13 psej=1.389e-05 pdej=1.389e-05 $ off side kept for the same output load
Nson0_1 clkp g0_1 tail_b0_1 vss nmos_slvt l=21n nfin=128 asej=1.14048e-13 adej=1.14048e-13 psej=6.978e-06 pdej=6.978e-06 $ half of the main b0 switch, same density
Nsoff0_1 clkn vss tail_b0_1 vss nmos_slvt l=21n nfin=128 asej=1.14048e-13 adej=1.14048e-13 psej=6.978e-06 pdej=6.978e-06 $ off side kept for the same output load

* window 2, positive half cycle
Nna1_2 y1_2 q2 s1_2 vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnb1_2 s1_2 qb3 t1_2 vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnd1_2 t1_2 clk_en vss vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnz1_2 t1_2 vss vss vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ off, kept so the stack loads as the data gate's
Npa1_2 y1_2 q2 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ four times the data gate
Npb1_2 y1_2 qb3 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ four times the data gate
Npd1_2 y1_2 clk_en c1_2 vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ two-high stack, four times the data gate
Npz1_2 c1_2 vss vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ always on, as the data gate in normal mode
Nno1_2 g1_2 y1_2 vss vss nmos_lvt l=21n nfin=64 asej=5.7024e-14 adej=5.7024e-14 psej=3.522e-06 pdej=3.522e-06 $ fanout of four into the 256-fin switch, so the window's edge is short against its mismatch
Npo1_2 g1_2 y1_2 vdd vdd pmos_lvt l=21n nfin=64 asej=5.7024e-14 adej=5.7024e-14 psej=3.522e-06 pdej=3.522e-06 $ fanout of four into the 256-fin switch, so the window's edge is short against its mismatch
Nna0_2 y0_2 q2 s0_2 vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnb0_2 s0_2 qb3 t0_2 vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnd0_2 t0_2 clk_en vss vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnz0_2 t0_2 vss vss vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ off, kept so the stack loads as the data gate's
Npa0_2 y0_2 q2 vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ four times the data gate
Npb0_2 y0_2 qb3 vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ four times the data gate
Npd0_2 y0_2 clk_en c0_2 vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ two-high stack, four times the data gate
Npz0_2 c0_2 vss vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ always on, as the data gate in normal mode
Nno0_2 g0_2 y0_2 vss vss nmos_lvt l=21n nfin=32 asej=2.8512e-14 adej=2.8512e-14 psej=1.794e-06 pdej=1.794e-06 $ fanout of four into the 128-fin switch, so the window's edge is short against its mismatch
Npo0_2 g0_2 y0_2 vdd vdd pmos_lvt l=21n nfin=32 asej=2.8512e-14 adej=2.8512e-14 psej=1.794e-06 pdej=1.794e-06 $ fanout of four into the 128-fin switch, so the window's edge is short against its mismatch
Nson1_2 clkn g1_2 tail_b1_2 vss nmos_slvt l=21n nfin=256 asej=2.28096e-13 adej=2.28096e-13 psej=1.389e-05 pdej=1.389e-05 $ half of the main b1 switch, same density
Nsoff1_2 clkp vss tail_b1_2 vss nmos_slvt l=21n nfin=256 asej=2.28096e-13 adej=2.28096e-13 psej=1.389e-05 pdej=1.389e-05 $ off side kept for the same output load
Nson0_2 clkn g0_2 tail_b0_2 vss nmos_slvt l=21n nfin=128 asej=1.14048e-13 adej=1.14048e-13 psej=6.978e-06 pdej=6.978e-06 $ half of the main b0 switch, same density
Nsoff0_2 clkp vss tail_b0_2 vss nmos_slvt l=21n nfin=128 asej=1.14048e-13 adej=1.14048e-13 psej=6.978e-06 pdej=6.978e-06 $ off side kept for the same output load

* window 3, negative half cycle
Nna1_3 y1_3 q3 s1_3 vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnb1_3 s1_3 qb0 t1_3 vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnd1_3 t1_3 clk_en vss vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnz1_3 t1_3 vss vss vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ off, kept so the stack loads as the data gate's
Npa1_3 y1_3 q3 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ four times the data gate
Npb1_3 y1_3 qb0 vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ four times the data gate
Npd1_3 y1_3 clk_en c1_3 vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ two-high stack, four times the data gate
Npz1_3 c1_3 vss vdd vdd pmos_lvt l=21n nfin=16 asej=1.4256e-14 adej=1.4256e-14 psej=9.3e-07 pdej=9.3e-07 $ always on, as the data gate in normal mode
Nno1_3 g1_3 y1_3 vss vss nmos_lvt l=21n nfin=64 asej=5.7024e-14 adej=5.7024e-14 psej=3.522e-06 pdej=3.522e-06 $ fanout of four into the 256-fin switch, so the window's edge is short against its mismatch
Npo1_3 g1_3 y1_3 vdd vdd pmos_lvt l=21n nfin=64 asej=5.7024e-14 adej=5.7024e-14 psej=3.522e-06 pdej=3.522e-06 $ fanout of four into the 256-fin switch, so the window's edge is short against its mismatch
Nna0_3 y0_3 q3 s0_3 vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnb0_3 s0_3 qb0 t0_3 vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnd0_3 t0_3 clk_en vss vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ three-high stack at four times the data gate, so its edge carries a quarter of the mismatch
Nnz0_3 t0_3 vss vss vss nmos_lvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ off, kept so the stack loads as the data gate's
Npa0_3 y0_3 q3 vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ four times the data gate
Npb0_3 y0_3 qb0 vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ four times the data gate
Npd0_3 y0_3 clk_en c0_3 vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ two-high stack, four times the data gate
Npz0_3 c0_3 vss vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ always on, as the data gate in normal mode
Nno0_3 g0_3 y0_3 vss vss nmos_lvt l=21n nfin=32 asej=2.8512e-14 adej=2.8512e-14 psej=1.794e-06 pdej=1.794e-06 $ fanout of four into the 128-fin switch, so the window's edge is short against its mismatch
Npo0_3 g0_3 y0_3 vdd vdd pmos_lvt l=21n nfin=32 asej=2.8512e-14 adej=2.8512e-14 psej=1.794e-06 pdej=1.794e-06 $ fanout of four into the 128-fin switch, so the window's edge is short against its mismatch
Nson1_3 clkp g1_3 tail_b1_3 vss nmos_slvt l=21n nfin=256 asej=2.28096e-13 adej=2.28096e-13 psej=1.389e-05 pdej=1.389e-05 $ half of the main b1 switch, same density
Nsoff1_3 clkn vss tail_b1_3 vss nmos_slvt l=21n nfin=256 asej=2.28096e-13 adej=2.28096e-13 psej=1.389e-05 pdej=1.389e-05 $ off side kept for the same output load
Nson0_3 clkp g0_3 tail_b0_3 vss nmos_slvt l=21n nfin=128 asej=1.14048e-13 adej=1.14048e-13 psej=6.978e-06 pdej=6.978e-06 $ half of the main b0 switch, same density
Nsoff0_3 clkn vss tail_b0_3 vss nmos_slvt l=21n nfin=128 asej=1.14048e-13 adej=1.14048e-13 psej=6.978e-06 pdej=6.978e-06 $ off side kept for the same output load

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
