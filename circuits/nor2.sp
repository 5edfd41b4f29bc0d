.subckt nor2 a b y vdd vss nf=2
Nna y a vss vss nmos_lvt l=21n nfin={nf} asej={(nf)*891e-18} adej={(nf)*891e-18} psej={2*((nf)*27e-9+33e-9)} pdej={2*((nf)*27e-9+33e-9)} $ one side alone pulls down as an inverter
Nnb y b vss vss nmos_lvt l=21n nfin={nf} asej={(nf)*891e-18} adej={(nf)*891e-18} psej={2*((nf)*27e-9+33e-9)} pdej={2*((nf)*27e-9+33e-9)} $ one side alone pulls down as an inverter
Npa mid a vdd vdd pmos_lvt l=21n nfin={2*nf} asej={(2*nf)*891e-18} adej={(2*nf)*891e-18} psej={2*((2*nf)*27e-9+33e-9)} pdej={2*((2*nf)*27e-9+33e-9)} $ stack doubled to pull up as an inverter
Npb y b mid vdd pmos_lvt l=21n nfin={2*nf} asej={(2*nf)*891e-18} adej={(2*nf)*891e-18} psej={2*((2*nf)*27e-9+33e-9)} pdej={2*((2*nf)*27e-9+33e-9)} $ stack doubled to pull up as an inverter
Cw_mid mid vss {cwire}
.ends
