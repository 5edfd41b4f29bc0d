.subckt tx_leg gp gn tail outp outn vdd vss nf=512
* gp high takes the tail current from outn, so outp rises above outn
Nsp outn gp tail vss nmos_slvt l=21n nfin={nf} $ slvt at 13 uA a fin leaves the tail 0.2 V at ss_cold, same density as the bias replica
Nsn outp gn tail vss nmos_slvt l=21n nfin={nf} $ slvt at 13 uA a fin leaves the tail 0.2 V at ss_cold, same density as the bias replica
.ends
