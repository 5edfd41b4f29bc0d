.subckt rx_decode t0 t0b t1b t2 t2b msb lsb vdd vss

* msb is the middle decision
Nnm msb t1b vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ one stage, as the xor, to keep msb and lsb aligned
Npm msb t1b vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ one stage, as the xor, to keep msb and lsb aligned

* lsb = t0 xor t2 from both rails of each decision
Nn1 lsb t0 n1 vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ stack doubled to pull down as an inverter
Nn2 n1 t2 vss vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ stack doubled to pull down as an inverter
Nn3 lsb t0b n2 vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ stack doubled to pull down as an inverter
Nn4 n2 t2b vss vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ stack doubled to pull down as an inverter
Np1 p1 t0 vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ stack doubled to pull up as an inverter
Np2 p1 t2 vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ stack doubled to pull up as an inverter
Np3 lsb t0b p1 vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ stack doubled to pull up as an inverter
Np4 lsb t2b p1 vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ stack doubled to pull up as an inverter

Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p1 p1 vss {cwire}
.ends
