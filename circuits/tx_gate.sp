.subckt tx_gate data0 data1 ph phb zero g0 g1 g2 g3 vdd vss nf1=4 nf0=2
* g3 and g2 drive the b1 leg, g1 and g0 the b0 leg, positive side first
* the output inverters are about the largest that y turns within a window at ss_hot: at 20*nf the
* leg gates fell short and the main current lost 7 percent there

* data complements
Nnb1 datab1 data1 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ data settles a phase early, minimum size
Npb1 datab1 data1 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ data settles a phase early, minimum size
Nnb0 datab0 data0 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ data settles a phase early, minimum size
Npb0 datab0 data0 vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ data settles a phase early, minimum size

* b1 leg, positive side
Nn3a y3 ph s3a vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ ph at the top so the window opens on a discharged stack
Nn3b s3a phb s3b vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn3d s3b data1 vss vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn3z s3b zero vss vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ zero mode, same size as the data device
Np3a y3 ph vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Np3b y3 phb vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ closes the window, pulls up as an inverter
Np3d y3 data1 c3 vdd pmos_lvt l=21n nfin={2*nf1} asej={(2*nf1)*891e-18} adej={(2*nf1)*891e-18} psej={2*((2*nf1)*27e-9+33e-9)} pdej={2*((2*nf1)*27e-9+33e-9)} $ two-high stack doubled
Np3z c3 zero vdd vdd pmos_lvt l=21n nfin={2*nf1} asej={(2*nf1)*891e-18} adej={(2*nf1)*891e-18} psej={2*((2*nf1)*27e-9+33e-9)} pdej={2*((2*nf1)*27e-9+33e-9)} $ two-high stack doubled
Nn3o g3 y3 vss vss nmos_lvt l=21n nfin={16*nf1} asej={(16*nf1)*891e-18} adej={(16*nf1)*891e-18} psej={2*((16*nf1)*27e-9+33e-9)} pdej={2*((16*nf1)*27e-9+33e-9)} $ fanout of about eight into the leg gate
Np3o g3 y3 vdd vdd pmos_lvt l=21n nfin={16*nf1} asej={(16*nf1)*891e-18} adej={(16*nf1)*891e-18} psej={2*((16*nf1)*27e-9+33e-9)} pdej={2*((16*nf1)*27e-9+33e-9)} $ fanout of about eight into the leg gate

* b1 leg, negative side
Nn2a y2 ph s2a vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ ph at the top so the window opens on a discharged stack
Nn2b s2a phb s2b vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn2d s2b datab1 vss vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn2z s2b zero vss vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ zero mode, same size as the data device
Np2a y2 ph vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Np2b y2 phb vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ closes the window, pulls up as an inverter
Np2d y2 datab1 c2 vdd pmos_lvt l=21n nfin={2*nf1} asej={(2*nf1)*891e-18} adej={(2*nf1)*891e-18} psej={2*((2*nf1)*27e-9+33e-9)} pdej={2*((2*nf1)*27e-9+33e-9)} $ two-high stack doubled
Np2z c2 zero vdd vdd pmos_lvt l=21n nfin={2*nf1} asej={(2*nf1)*891e-18} adej={(2*nf1)*891e-18} psej={2*((2*nf1)*27e-9+33e-9)} pdej={2*((2*nf1)*27e-9+33e-9)} $ two-high stack doubled
Nn2o g2 y2 vss vss nmos_lvt l=21n nfin={16*nf1} asej={(16*nf1)*891e-18} adej={(16*nf1)*891e-18} psej={2*((16*nf1)*27e-9+33e-9)} pdej={2*((16*nf1)*27e-9+33e-9)} $ fanout of about eight into the leg gate
Np2o g2 y2 vdd vdd pmos_lvt l=21n nfin={16*nf1} asej={(16*nf1)*891e-18} adej={(16*nf1)*891e-18} psej={2*((16*nf1)*27e-9+33e-9)} pdej={2*((16*nf1)*27e-9+33e-9)} $ fanout of about eight into the leg gate

* b0 leg, positive side
Nn1a y1 ph s1a vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ ph at the top so the window opens on a discharged stack
Nn1b s1a phb s1b vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn1d s1b data0 vss vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn1z s1b zero vss vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ zero mode, same size as the data device
Np1a y1 ph vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Np1b y1 phb vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ closes the window, pulls up as an inverter
Np1d y1 data0 c1 vdd pmos_lvt l=21n nfin={2*nf0} asej={(2*nf0)*891e-18} adej={(2*nf0)*891e-18} psej={2*((2*nf0)*27e-9+33e-9)} pdej={2*((2*nf0)*27e-9+33e-9)} $ two-high stack doubled
Np1z c1 zero vdd vdd pmos_lvt l=21n nfin={2*nf0} asej={(2*nf0)*891e-18} adej={(2*nf0)*891e-18} psej={2*((2*nf0)*27e-9+33e-9)} pdej={2*((2*nf0)*27e-9+33e-9)} $ two-high stack doubled
Nn1o g1 y1 vss vss nmos_lvt l=21n nfin={16*nf0} asej={(16*nf0)*891e-18} adej={(16*nf0)*891e-18} psej={2*((16*nf0)*27e-9+33e-9)} pdej={2*((16*nf0)*27e-9+33e-9)} $ fanout of about eight into the leg gate
Np1o g1 y1 vdd vdd pmos_lvt l=21n nfin={16*nf0} asej={(16*nf0)*891e-18} adej={(16*nf0)*891e-18} psej={2*((16*nf0)*27e-9+33e-9)} pdej={2*((16*nf0)*27e-9+33e-9)} $ fanout of about eight into the leg gate

* b0 leg, negative side
Nn0a y0 ph s0a vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ ph at the top so the window opens on a discharged stack
Nn0b s0a phb s0b vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn0d s0b datab0 vss vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn0z s0b zero vss vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ zero mode, same size as the data device
Np0a y0 ph vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Np0b y0 phb vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ closes the window, pulls up as an inverter
Np0d y0 datab0 c0 vdd pmos_lvt l=21n nfin={2*nf0} asej={(2*nf0)*891e-18} adej={(2*nf0)*891e-18} psej={2*((2*nf0)*27e-9+33e-9)} pdej={2*((2*nf0)*27e-9+33e-9)} $ two-high stack doubled
Np0z c0 zero vdd vdd pmos_lvt l=21n nfin={2*nf0} asej={(2*nf0)*891e-18} adej={(2*nf0)*891e-18} psej={2*((2*nf0)*27e-9+33e-9)} pdej={2*((2*nf0)*27e-9+33e-9)} $ two-high stack doubled
Nn0o g0 y0 vss vss nmos_lvt l=21n nfin={16*nf0} asej={(16*nf0)*891e-18} adej={(16*nf0)*891e-18} psej={2*((16*nf0)*27e-9+33e-9)} pdej={2*((16*nf0)*27e-9+33e-9)} $ fanout of about eight into the leg gate
Np0o g0 y0 vdd vdd pmos_lvt l=21n nfin={16*nf0} asej={(16*nf0)*891e-18} adej={(16*nf0)*891e-18} psej={2*((16*nf0)*27e-9+33e-9)} pdej={2*((16*nf0)*27e-9+33e-9)} $ fanout of about eight into the leg gate

Cw_datab1 datab1 vss {cwire}
Cw_datab0 datab0 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_s3a s3a vss {cwire}
Cw_s3b s3b vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_s2a s2a vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_s1a s1a vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_s0a s0a vss {cwire}
Cw_s0b s0b vss {cwire}
Cw_c0 c0 vss {cwire}
.ends
