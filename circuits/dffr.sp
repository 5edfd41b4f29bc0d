.subckt dffr d clk rst q vdd vss
* rising-edge flip-flop as dff, cleared while rst is high whatever the clock

Nnc1 clkb clk vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ local clock, drives two gates
Npc1 clkb clk vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ local clock, drives two gates
Nnc2 clki clkb vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ local clock, drives two gates
Npc2 clki clkb vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ local clock, drives two gates
Nnr rstb rst vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ reset is static, minimum size
Npr rstb rst vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ reset is static, minimum size

* master, open while clk is low; mb = nand(m, rstb) forces mb high in reset
Nnm d clkb m vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ pass gate sized to overdrive the keeper
Npm d clki m vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ pass gate sized to overdrive the keeper
Nnm1 mb m mx vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ nand stack doubled
Nnm1r mx rstb vss vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ nand stack doubled
Npm1 mb m vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ storage inverter drives keeper and next stage
Npm1r mb rstb vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ pulls mb high in reset
Nnm2 mf mb vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ weak keeper, easy to overwrite
Npm2 mf mb vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ weak keeper, easy to overwrite
Nnm3 mf clki m vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ minimum feedback gate
Npm3 mf clkb m vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ minimum feedback gate

* slave, open while clk is high; sb = nor(s, rst) holds s high in reset
Nns mb clki s vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ pass gate sized to overdrive the keeper
Nps mb clkb s vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ pass gate sized to overdrive the keeper
Nns1 sb s vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ storage inverter drives keeper and next stage
Nns1r sb rst vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ pulls sb low in reset
Nps1 sx s vdd vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ nor stack doubled
Nps1r sb rst sx vdd pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ nor stack doubled
Nns2 sf sb vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ weak keeper, easy to overwrite
Nps2 sf sb vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ weak keeper, easy to overwrite
Nns3 sf clkb s vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ minimum feedback gate
Nps3 sf clki s vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ minimum feedback gate

Nno q s vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ output drives one gate and a short wire
Npo q s vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ output drives one gate and a short wire

Cw_clkb clkb vss {cwire}
Cw_clki clki vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_m m vss {cwire}
Cw_mb mb vss {cwire}
Cw_mx mx vss {cwire}
Cw_mf mf vss {cwire}
Cw_s s vss {cwire}
Cw_sb sb vss {cwire}
Cw_sx sx vss {cwire}
Cw_sf sf vss {cwire}
.ends
