.subckt tx_bias vref tx_en vbias tail_b1_0 tail_b0_0 tail_b1_1 tail_b0_1 tail_b1_2 tail_b0_2 tail_b1_3 tail_b0_3 vdd vss scale=1
* the loop holds vref across Rrep, so each tail carries vref/Rrep times its ratio and I*R tracks rfactor

* enable
Nnen enb tx_en vss vss nmos_lvt l=21n nfin=1 $ static enable, minimum size
Npen enb tx_en vdd vdd pmos_lvt l=21n nfin=1 $ static enable, minimum size

* amplifier bias
Npob r1 enb vdd vdd pmos_lvt l=21n nfin=2 $ series switch, small drop at 10 uA
Rob r1 nb {40k*rfactor}
Nnob nb nb vss vss nmos_lvt l=21n nfin=2 $ diode for about 10 uA
Nnot ns nb vss vss nmos_lvt l=21n nfin=4 $ twice the diode, 20 uA tail

* amplifier
Nnia p vref ns vss nmos_lvt l=21n nfin=4 $ weak inversion keeps ns low for the 0.42 V input
Nnib q x ns vss nmos_lvt l=21n nfin=4 $ matches the vref side
Npla p q vdd vdd pmos_lvt l=21n nfin=2 $ mirror load, 10 uA
Nplb q q vdd vdd pmos_lvt l=21n nfin=2 $ mirror load, 10 uA
Cc p vdd {40f*cfactor}

* reference current, 104.2 uA at vref = 0.42 V
Npm x p vdd vdd pmos_lvt l=21n nfin=24 $ low density keeps p above the amplifier's input pair
Rrep x vss {4032*rfactor}
Npm2 vbias p vdd vdd pmos_lvt l=21n nfin=24 $ copy of npm, drain near vref so both see the same drop

* replica of one leg unit
Nnrc vbias vdd y vss nmos_lvt l=21n nfin=4 $ leg switch replica, same density as every leg
Nnrt y vbias vss vss nmos_lvt l=21n nfin=12 $ tail unit, 104 uA at about 0.42 V gate

* disable
Npdis p tx_en vdd vdd pmos_lvt l=21n nfin=1 $ static pull-up, turns the mirror off
Nndis vbias enb vss vss nmos_lvt l=21n nfin=2 $ static pull-down of every tail gate

* main tails, 64 and 32 units at scale 1
Nt1_0 tail_b1_0 vbias vss vss nmos_lvt l=21n nfin={768*scale} $ 64 tail units, 6.67 mA
Nt0_0 tail_b0_0 vbias vss vss nmos_lvt l=21n nfin={384*scale} $ 32 tail units, 3.33 mA
Nt1_1 tail_b1_1 vbias vss vss nmos_lvt l=21n nfin={768*scale} $ 64 tail units, 6.67 mA
Nt0_1 tail_b0_1 vbias vss vss nmos_lvt l=21n nfin={384*scale} $ 32 tail units, 3.33 mA
Nt1_2 tail_b1_2 vbias vss vss nmos_lvt l=21n nfin={768*scale} $ 64 tail units, 6.67 mA
Nt0_2 tail_b0_2 vbias vss vss nmos_lvt l=21n nfin={384*scale} $ 32 tail units, 3.33 mA
Nt1_3 tail_b1_3 vbias vss vss nmos_lvt l=21n nfin={768*scale} $ 64 tail units, 6.67 mA
Nt0_3 tail_b0_3 vbias vss vss nmos_lvt l=21n nfin={384*scale} $ 32 tail units, 3.33 mA

Cw_enb enb vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_nb nb vss {cwire}
Cw_ns ns vss {cwire}
Cw_p p vss {cwire}
Cw_q q vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
.ends
