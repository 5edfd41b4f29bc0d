.subckt tx_tapdac tap1_0 tap1_1 tap1_2 tap1_3 tap2_0 tap2_1 tap2_2 vbias tail1_0 tail1_1 tail2_0 tail2_1 vdd vss
* one LSB is three tail units, two on the b1 tail and one on the b0 tail
* a unit is 24 fins, as in the main tails

* post-1, bit 0
Nni10 cb10 tap1_0 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Npi10 cb10 tap1_0 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Nng10 vbias tap1_0 gate10 vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Npg10 vbias cb10 gate10 vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Nnd10 gate10 cb10 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the tails off at code 0
Nt110 tail1_1 gate10 vss vss nmos_lvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ 2 tail units
Nt010 tail1_0 gate10 vss vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ 1 tail unit

* post-1, bit 1
Nni11 cb11 tap1_1 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Npi11 cb11 tap1_1 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Nng11 vbias tap1_1 gate11 vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Npg11 vbias cb11 gate11 vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Nnd11 gate11 cb11 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the tails off at code 0
Nt111 tail1_1 gate11 vss vss nmos_lvt l=21n nfin=96 asej=8.5536e-14 adej=8.5536e-14 psej=5.25e-06 pdej=5.25e-06 $ 4 tail units
Nt011 tail1_0 gate11 vss vss nmos_lvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ 2 tail units

* post-1, bit 2
Nni12 cb12 tap1_2 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Npi12 cb12 tap1_2 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Nng12 vbias tap1_2 gate12 vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Npg12 vbias cb12 gate12 vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Nnd12 gate12 cb12 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the tails off at code 0
Nt112 tail1_1 gate12 vss vss nmos_lvt l=21n nfin=192 asej=1.71072e-13 adej=1.71072e-13 psej=1.0434e-05 pdej=1.0434e-05 $ 8 tail units
Nt012 tail1_0 gate12 vss vss nmos_lvt l=21n nfin=96 asej=8.5536e-14 adej=8.5536e-14 psej=5.25e-06 pdej=5.25e-06 $ 4 tail units

* post-1, bit 3
Nni13 cb13 tap1_3 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Npi13 cb13 tap1_3 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Nng13 vbias tap1_3 gate13 vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Npg13 vbias cb13 gate13 vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Nnd13 gate13 cb13 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the tails off at code 0
Nt113 tail1_1 gate13 vss vss nmos_lvt l=21n nfin=384 asej=3.42144e-13 adej=3.42144e-13 psej=2.0802e-05 pdej=2.0802e-05 $ 16 tail units
Nt013 tail1_0 gate13 vss vss nmos_lvt l=21n nfin=192 asej=1.71072e-13 adej=1.71072e-13 psej=1.0434e-05 pdej=1.0434e-05 $ 8 tail units

* post-2, bit 0
Nni20 cb20 tap2_0 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Npi20 cb20 tap2_0 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Nng20 vbias tap2_0 gate20 vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Npg20 vbias cb20 gate20 vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Nnd20 gate20 cb20 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the tails off at code 0
Nt120 tail2_1 gate20 vss vss nmos_lvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ 2 tail units
Nt020 tail2_0 gate20 vss vss nmos_lvt l=21n nfin=24 asej=2.1384e-14 adej=2.1384e-14 psej=1.362e-06 pdej=1.362e-06 $ 1 tail unit

* post-2, bit 1
Nni21 cb21 tap2_1 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Npi21 cb21 tap2_1 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Nng21 vbias tap2_1 gate21 vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Npg21 vbias cb21 gate21 vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Nnd21 gate21 cb21 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the tails off at code 0
Nt121 tail2_1 gate21 vss vss nmos_lvt l=21n nfin=96 asej=8.5536e-14 adej=8.5536e-14 psej=5.25e-06 pdej=5.25e-06 $ 4 tail units
Nt021 tail2_0 gate21 vss vss nmos_lvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ 2 tail units

* post-2, bit 2
Nni22 cb22 tap2_2 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Npi22 cb22 tap2_2 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static code, minimum size
Nng22 vbias tap2_2 gate22 vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Npg22 vbias cb22 gate22 vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ low resistance, the gate net recovers quickly from tail kicks
Nnd22 gate22 cb22 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the tails off at code 0
Nt122 tail2_1 gate22 vss vss nmos_lvt l=21n nfin=192 asej=1.71072e-13 adej=1.71072e-13 psej=1.0434e-05 pdej=1.0434e-05 $ 8 tail units
Nt022 tail2_0 gate22 vss vss nmos_lvt l=21n nfin=96 asej=8.5536e-14 adej=8.5536e-14 psej=5.25e-06 pdej=5.25e-06 $ 4 tail units

Cw_cb10 cb10 vss {cwire}
Cw_cb11 cb11 vss {cwire}
Cw_cb12 cb12 vss {cwire}
Cw_cb13 cb13 vss {cwire}
Cw_cb20 cb20 vss {cwire}
Cw_cb21 cb21 vss {cwire}
Cw_cb22 cb22 vss {cwire}
Cw_gate10 gate10 vss {cwire}
Cw_gate11 gate11 vss {cwire}
Cw_gate12 gate12 vss {cwire}
Cw_gate13 gate13 vss {cwire}
Cw_gate20 gate20 vss {cwire}
Cw_gate21 gate21 vss {cwire}
Cw_gate22 gate22 vss {cwire}
.ends
