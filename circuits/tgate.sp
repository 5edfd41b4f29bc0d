.subckt tgate a b en enb vdd vss nf=1
Nn a en b vss nmos_lvt l=21n nfin={nf} asej={(nf)*891e-18} adej={(nf)*891e-18} psej={2*((nf)*27e-9+33e-9)} pdej={2*((nf)*27e-9+33e-9)} $ nf set by the load
Np a enb b vdd pmos_lvt l=21n nfin={nf} asej={(nf)*891e-18} adej={(nf)*891e-18} psej={2*((nf)*27e-9+33e-9)} pdej={2*((nf)*27e-9+33e-9)} $ matches the nmos, passes the high level
.ends
