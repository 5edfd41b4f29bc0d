.subckt tgate a b en enb vdd vss nf=1
Nn a en b vss nmos_lvt l=21n nfin={nf} $ nf set by the load
Np a enb b vdd pmos_lvt l=21n nfin={nf} $ matches the nmos, passes the high level
.ends
