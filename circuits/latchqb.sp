.subckt latchqb d en enb qb vdd vss
* transparent while en is high

Nni d en x vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ keeper is cut off while open, so one fin overwrites it
Npi d enb x vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ keeper is cut off while open, so one fin overwrites it
Nns qb x vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ drives a mux gate, the keeper and a short wire
Nps qb x vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ drives a mux gate, the keeper and a short wire
Nnk fb qb vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ weak keeper
Npk fb qb vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ weak keeper
Nnt fb enb x vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ minimum feedback gate
Npt fb en x vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ minimum feedback gate

Cw_x x vss {cwire}
Cw_fb fb vss {cwire}
.ends
