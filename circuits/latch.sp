.subckt latch d clk q vdd vss
* transparent while clk is high; q follows d without inversion

* local clock inversion
Nnc clkb clk vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ local clock, drives two gates
Npc clkb clk vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ local clock, drives two gates

* input gate, open while clk is high
Nni d clk x vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ pass gate sized to overdrive the keeper
Npi d clkb x vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ pass gate sized to overdrive the keeper

* storage: forward inverter and a weak feedback through a gate open while clk is low
Nnf xb x vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ storage inverter drives keeper and next stage
Npf xb x vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ storage inverter drives keeper and next stage
Nnk fb xb vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ weak keeper, easy to overwrite
Npk fb xb vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ weak keeper, easy to overwrite
Nnt fb clkb x vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ minimum feedback gate
Npt fb clk x vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ minimum feedback gate

* output buffer
Nno q xb vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ output drives one gate and a short wire
Npo q xb vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ output drives one gate and a short wire

Cw_clkb clkb vss {cwire}
Cw_x x vss {cwire}
Cw_xb xb vss {cwire}
Cw_fb fb vss {cwire}
.ends
