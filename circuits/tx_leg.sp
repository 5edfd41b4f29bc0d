.subckt tx_leg gp gn tail outp outn vdd vss nf=512
* gp high takes the tail current from outn, so outp rises above outn
Nsp outn gp tail vss nmos_slvt l=21n nfin={nf} asej={(nf)*891e-18} adej={(nf)*891e-18} psej={2*((nf)*27e-9+33e-9)} pdej={2*((nf)*27e-9+33e-9)} $ slvt at 13 uA a fin leaves the tail 0.2 V at ss_cold, same density as the bias replica
Nsn outp gn tail vss nmos_slvt l=21n nfin={nf} asej={(nf)*891e-18} adej={(nf)*891e-18} psej={2*((nf)*27e-9+33e-9)} pdej={2*((nf)*27e-9+33e-9)} $ slvt at 13 uA a fin leaves the tail 0.2 V at ss_cold, same density as the bias replica
.ends
