.subckt clk_buf clkp clkn en cp cn vdd vss

* swing reference, a fixed share of vdd
Xen en enb vdd vss inv nf=1
* in idle the switch opens and vref falls to 0, which turns the servo pair off
Nrs rtop enb vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ 5 uA leaves about 10 mV across it
Rrt rtop vref {60k*rfactor}
Rrb vref vss {80k*rfactor}
Cref vref vss {5f*cfactor}

* replica of one side of a stage at a quarter of its current
Rrep vdd r {4800*rfactor}
Nrp r vdd rt vss nmos_slvt l=21n nfin=12 asej=1.0692e-14 adej=1.0692e-14 psej=7.14e-07 pdej=7.14e-07 $ quarter of a stage pair device, held on as the stage's on side
Nrt rt vb vss vss nmos_lvt l=21n nfin=5 asej=4.455e-15 adej=4.455e-15 psej=3.36e-07 pdej=3.36e-07 $ quarter of a stage tail

* servo, holds the replica drain at vref so every stage swings vdd - vref
Noa od r os vss nmos_slvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ slvt leaves 0.15 V for the tail on a 0.39 V input
Nob vb vref os vss nmos_slvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ slvt leaves 0.15 V for the tail on a 0.39 V input
Npa od od vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ mirror load at about 2.5 uA a fin
Npb vb od vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ mirror load at about 2.5 uA a fin
Ros os ot {5k*rfactor}
Nos ot en vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ removes the servo current in idle
* vb settles within 1 ns of the enable; a larger Cvb or Cref delays the first divided edges past 2 ns
Cvb vb vss {30f*cfactor}
Noff vb enb vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the tails off in idle
Nodis od en vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ turns the mirror off in idle, or it lifts vb against Noff

* first stage, small signal
R1p vdd o1p {1000*rfactor}
R1n vdd o1n {1000*rfactor}
N1p o1n clkp t1 vss nmos_lvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ gain of 2.5, lvt leaves 0.19 V on the pair
N1n o1p clkn t1 vss nmos_lvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ gain of 2.5, lvt leaves 0.19 V on the pair
N1t t1 vb vss vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ stage 3 tail times 1200/1000, the same swing on the smaller load

* second stage
R2p vdd o2p {1200*rfactor}
R2n vdd o2n {1200*rfactor}
N2p o2n o1p t2 vss nmos_slvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ slvt keeps the tail above 0.19 V on a 0.46 V input
N2n o2p o1n t2 vss nmos_slvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ slvt keeps the tail above 0.19 V on a 0.46 V input
N2t t2 vb vss vss nmos_lvt l=21n nfin=20 asej=1.782e-14 adej=1.782e-14 psej=1.146e-06 pdej=1.146e-06 $ four replica tails

* third stage, limiting
R3p vdd cp {1200*rfactor}
R3n vdd cn {1200*rfactor}
N3p cn o2p t3 vss nmos_slvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ as the second stage
N3n cp o2n t3 vss nmos_slvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ as the second stage
N3t t3 vb vss vss nmos_lvt l=21n nfin=20 asej=1.782e-14 adej=1.782e-14 psej=1.146e-06 pdej=1.146e-06 $ four replica tails

Cw_enb enb vss {cwire}
Cw_rtop rtop vss {cwire}
Cw_vref vref vss {cwire}
Cw_r r vss {cwire}
Cw_rt rt vss {cwire}
Cw_od od vss {cwire}
Cw_os os vss {cwire}
Cw_ot ot vss {cwire}
Cw_vb vb vss {cwire}
Cw_o1p o1p vss {cwire}
Cw_o1n o1n vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_o2p o2p vss {cwire}
Cw_o2n o2n vss {cwire}
Cw_t3 t3 vss {cwire}
.ends
