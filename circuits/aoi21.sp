.subckt aoi21 a b c y vdd vss nf=2
Nna y a mid vss nmos_lvt l=21n nfin={2*nf} $ stack doubled to pull down as an inverter
Nnb mid b vss vss nmos_lvt l=21n nfin={2*nf} $ stack doubled to pull down as an inverter
Nnc y c vss vss nmos_lvt l=21n nfin={nf} $ pulls down alone as an inverter
Npa top a vdd vdd pmos_lvt l=21n nfin={2*nf} $ in series with c, doubled
Npb top b vdd vdd pmos_lvt l=21n nfin={2*nf} $ in series with c, doubled
Npc y c top vdd pmos_lvt l=21n nfin={2*nf} $ in series with a or b, doubled
Cw_mid mid vss {cwire}
Cw_top top vss {cwire}
.ends
