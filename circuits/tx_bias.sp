.subckt tx_bias vref tx_en vbias tail_b1_0 tail_b0_0 tail_b1_1 tail_b0_1 tail_b1_2 tail_b0_2 tail_b1_3 tail_b0_3 vdd vss scale=1 unit=24
* the loop holds vref across Rrep, so each tail carries vref/Rrep times its ratio and I*R tracks rfactor

* enable
Nnen enb tx_en vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ drives the bias switch and the tail pull-down quickly
Npen enb tx_en vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ drives the bias switch and the tail pull-down quickly

* amplifier bias
Npob r1 enb vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ series switch, small drop at 150 uA
Rob r1 nb {2k*rfactor}
Nnob nb nb vss vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ diode for about 150 uA, so p slews within about 0.25 ns of the enable
Nnot ns nb vss vss nmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ twice the diode

* amplifier
Nnia p vref ns vss nmos_slvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ slvt keeps ns above the tail's saturation voltage at the 0.42 V input
Nnib q x ns vss nmos_slvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ matches the vref side
Npla p q vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ mirror load, half the tail current
Nplb q q vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=4.98e-07 pdej=4.98e-07 $ mirror load, half the tail current
Cc p vdd {10f*cfactor}

* reference current, 104.2 uA at vref = 0.42 V
* the mirrors are stacked pairs because a single device's drain conductance moved the copy by 3 to 5 percent between corners
Npm xs p vdd vdd pmos_lvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ upper half of the reference stack
Npmb x p xs vdd pmos_lvt l=21n nfin=48 asej=4.2768e-14 adej=4.2768e-14 psej=2.658e-06 pdej=2.658e-06 $ lower half, drain at vref
Rrep x vss {4032*rfactor}

* tails of 24 fins a unit hold vbias well under vref, so the replica current lifts the mirror's drain through
* Rsh towards the reference's drain voltage. Without it the copy ran 6 to 7 percent high at ss_hot and ff_cold.
* I*Rsh, 100 mV, is the same at every corner and scale
Rsh r2 vbias {120*rfactor/scale}

* replica of eight leg units at scale 1, diode-connected through the switch
* eight units rather than one because the replica's transconductance against the tail gates sets how fast vbias
* settles after the enable; it scales with the tails, so a half-scale bias settles as fast
Npr s2 p vdd vdd pmos_lvt l=21n nfin={384*scale} asej={(384*scale)*891e-18} adej={(384*scale)*891e-18} psej={2*((384*scale)*27e-9+33e-9)} pdej={2*((384*scale)*27e-9+33e-9)} $ eight copies of the reference stack's upper half at scale 1
Nprb r2 p s2 vdd pmos_lvt l=21n nfin={384*scale} asej={(384*scale)*891e-18} adej={(384*scale)*891e-18} psej={2*((384*scale)*27e-9+33e-9)} pdej={2*((384*scale)*27e-9+33e-9)} $ eight copies of the reference stack's lower half at scale 1
Nnrc vbias vdd y vss nmos_slvt l=21n nfin={64*scale} asej={(64*scale)*891e-18} adej={(64*scale)*891e-18} psej={2*((64*scale)*27e-9+33e-9)} pdej={2*((64*scale)*27e-9+33e-9)} $ leg switch replica, 8 fins a unit as every leg
Nnrt y vbias vss vss nmos_lvt l=21n nfin={8*unit*scale} asej={(8*unit*scale)*891e-18} adej={(8*unit*scale)*891e-18} psej={2*((8*unit*scale)*27e-9+33e-9)} pdej={2*((8*unit*scale)*27e-9+33e-9)} $ eight tail units at scale 1

* disable
Npdis p tx_en vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ static pull-up, turns the mirrors off
Nndis vbias enb vss vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ static pull-down of every tail gate

* main tails, 64 and 32 units at scale 1
* units of 24 fins keep the data driver's tails in saturation at the lowest output with full taps at ss_cold
Nt1_0 tail_b1_0 vbias vss vss nmos_lvt l=21n nfin={64*unit*scale} asej={(64*unit*scale)*891e-18} adej={(64*unit*scale)*891e-18} psej={2*((64*unit*scale)*27e-9+33e-9)} pdej={2*((64*unit*scale)*27e-9+33e-9)} $ 64 tail units, 6.67 mA
Nt0_0 tail_b0_0 vbias vss vss nmos_lvt l=21n nfin={32*unit*scale} asej={(32*unit*scale)*891e-18} adej={(32*unit*scale)*891e-18} psej={2*((32*unit*scale)*27e-9+33e-9)} pdej={2*((32*unit*scale)*27e-9+33e-9)} $ 32 tail units, 3.33 mA
Nt1_1 tail_b1_1 vbias vss vss nmos_lvt l=21n nfin={64*unit*scale} asej={(64*unit*scale)*891e-18} adej={(64*unit*scale)*891e-18} psej={2*((64*unit*scale)*27e-9+33e-9)} pdej={2*((64*unit*scale)*27e-9+33e-9)} $ 64 tail units, 6.67 mA
Nt0_1 tail_b0_1 vbias vss vss nmos_lvt l=21n nfin={32*unit*scale} asej={(32*unit*scale)*891e-18} adej={(32*unit*scale)*891e-18} psej={2*((32*unit*scale)*27e-9+33e-9)} pdej={2*((32*unit*scale)*27e-9+33e-9)} $ 32 tail units, 3.33 mA
Nt1_2 tail_b1_2 vbias vss vss nmos_lvt l=21n nfin={64*unit*scale} asej={(64*unit*scale)*891e-18} adej={(64*unit*scale)*891e-18} psej={2*((64*unit*scale)*27e-9+33e-9)} pdej={2*((64*unit*scale)*27e-9+33e-9)} $ 64 tail units, 6.67 mA
Nt0_2 tail_b0_2 vbias vss vss nmos_lvt l=21n nfin={32*unit*scale} asej={(32*unit*scale)*891e-18} adej={(32*unit*scale)*891e-18} psej={2*((32*unit*scale)*27e-9+33e-9)} pdej={2*((32*unit*scale)*27e-9+33e-9)} $ 32 tail units, 3.33 mA
Nt1_3 tail_b1_3 vbias vss vss nmos_lvt l=21n nfin={64*unit*scale} asej={(64*unit*scale)*891e-18} adej={(64*unit*scale)*891e-18} psej={2*((64*unit*scale)*27e-9+33e-9)} pdej={2*((64*unit*scale)*27e-9+33e-9)} $ 64 tail units, 6.67 mA
Nt0_3 tail_b0_3 vbias vss vss nmos_lvt l=21n nfin={32*unit*scale} asej={(32*unit*scale)*891e-18} adej={(32*unit*scale)*891e-18} psej={2*((32*unit*scale)*27e-9+33e-9)} pdej={2*((32*unit*scale)*27e-9+33e-9)} $ 32 tail units, 3.33 mA

Cw_enb enb vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_nb nb vss {cwire}
Cw_ns ns vss {cwire}
Cw_p p vss {cwire}
Cw_q q vss {cwire}
Cw_x x vss {cwire}
Cw_xs xs vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_y y vss {cwire}
Cw_r2 r2 vss {cwire}
.ends
