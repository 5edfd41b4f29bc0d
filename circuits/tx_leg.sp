.subckt tx_leg gp gn tail outp outn vdd vss nf=256
* gp high takes the tail current from outn, so outp rises above outn
Nsp outn gp tail vss nmos_lvt l=21n nfin={nf} $ 26 uA per fin at full current, same density as the bias replica
Nsn outp gn tail vss nmos_lvt l=21n nfin={nf} $ 26 uA per fin at full current, same density as the bias replica
.ends
