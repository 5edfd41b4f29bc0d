.subckt inv a y vdd vss nf=2
Nn y a vss vss nmos_lvt l=21n nfin={nf} asej={(nf)*891e-18} adej={(nf)*891e-18} psej={2*((nf)*27e-9+33e-9)} pdej={2*((nf)*27e-9+33e-9)} $ nf set by the load
Np y a vdd vdd pmos_lvt l=21n nfin={nf} asej={(nf)*891e-18} adej={(nf)*891e-18} psej={2*((nf)*27e-9+33e-9)} pdej={2*((nf)*27e-9+33e-9)} $ equal fins: pmos_lvt gives about 0.9 of the nmos current
.ends
