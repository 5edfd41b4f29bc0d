.subckt inv a y vdd vss nf=2
Nn y a vss vss nmos_lvt l=21n nfin={nf} $ nf set by the load
Np y a vdd vdd pmos_lvt l=21n nfin={nf} $ equal fins: pmos_lvt gives about 0.9 of the nmos current
.ends
