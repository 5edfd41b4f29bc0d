.subckt nand2 a b y vdd vss nf=2
Nna y a mid vss nmos_lvt l=21n nfin={2*nf} $ stack doubled to pull down as an inverter
Nnb mid b vss vss nmos_lvt l=21n nfin={2*nf} $ stack doubled to pull down as an inverter
Npa y a vdd vdd pmos_lvt l=21n nfin={nf} $ one side alone pulls up as an inverter
Npb y b vdd vdd pmos_lvt l=21n nfin={nf} $ one side alone pulls up as an inverter
Cw_mid mid vss {cwire}
.ends
