.subckt nor2 a b y vdd vss nf=2
Nna y a vss vss nmos_lvt l=21n nfin={nf} $ one side alone pulls down as an inverter
Nnb y b vss vss nmos_lvt l=21n nfin={nf} $ one side alone pulls down as an inverter
Npa mid a vdd vdd pmos_lvt l=21n nfin={2*nf} $ stack doubled to pull up as an inverter
Npb y b mid vdd pmos_lvt l=21n nfin={2*nf} $ stack doubled to pull up as an inverter
Cw_mid mid vss {cwire}
.ends
