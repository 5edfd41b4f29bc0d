.subckt tx_gate data0 data1 ph phb zero g0 g1 g2 g3 vdd vss nf1=4 nf0=2
* g3 and g2 drive the b1 leg, g1 and g0 the b0 leg, positive side first
* zero holds both data gates of every leg high, so the two sides of a leg switch through equal stacks and
* the line carries no copy of the data
* the output inverters are about the largest that y turns within a window at ss_hot: at 20*nf the
* leg gates fell short and the main current lost 7 percent there

* zero complement
Nnz zerob zero vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static, minimum size
Npz zerob zero vdd vdd pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ static, minimum size

* b1 data gates: d3 = data1 or zero, d2 = not data1 or zero
Nnb1 datab1 data1 vss vss nmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ drives one nand input of 3*nf fins
Npb1 datab1 data1 vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ drives one nand input of 3*nf fins
Nn3e d3 datab1 e3 vss nmos_lvt l=21n nfin={2*nf1} asej={(2*nf1)*891e-18} adej={(2*nf1)*891e-18} psej={2*((2*nf1)*27e-9+33e-9)} pdej={2*((2*nf1)*27e-9+33e-9)} $ two-high stack doubled to pull down as an inverter
Nn3f e3 zerob vss vss nmos_lvt l=21n nfin={2*nf1} asej={(2*nf1)*891e-18} adej={(2*nf1)*891e-18} psej={2*((2*nf1)*27e-9+33e-9)} pdej={2*((2*nf1)*27e-9+33e-9)} $ two-high stack doubled to pull down as an inverter
Np3e d3 datab1 vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ pulls up as an inverter into the stack's 4*nf fins
Np3f d3 zerob vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ pulls up as an inverter into the stack's 4*nf fins
Nn2e d2 data1 e2 vss nmos_lvt l=21n nfin={2*nf1} asej={(2*nf1)*891e-18} adej={(2*nf1)*891e-18} psej={2*((2*nf1)*27e-9+33e-9)} pdej={2*((2*nf1)*27e-9+33e-9)} $ two-high stack doubled to pull down as an inverter
Nn2f e2 zerob vss vss nmos_lvt l=21n nfin={2*nf1} asej={(2*nf1)*891e-18} adej={(2*nf1)*891e-18} psej={2*((2*nf1)*27e-9+33e-9)} pdej={2*((2*nf1)*27e-9+33e-9)} $ two-high stack doubled to pull down as an inverter
Np2e d2 data1 vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ pulls up as an inverter into the stack's 4*nf fins
Np2f d2 zerob vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ pulls up as an inverter into the stack's 4*nf fins

* b0 data gates: d1 = data0 or zero, d0 = not data0 or zero
Nnb0 datab0 data0 vss vss nmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ drives one nand input of 3*nf fins
Npb0 datab0 data0 vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ drives one nand input of 3*nf fins
Nn1e d1 datab0 e1 vss nmos_lvt l=21n nfin={2*nf0} asej={(2*nf0)*891e-18} adej={(2*nf0)*891e-18} psej={2*((2*nf0)*27e-9+33e-9)} pdej={2*((2*nf0)*27e-9+33e-9)} $ two-high stack doubled to pull down as an inverter
Nn1f e1 zerob vss vss nmos_lvt l=21n nfin={2*nf0} asej={(2*nf0)*891e-18} adej={(2*nf0)*891e-18} psej={2*((2*nf0)*27e-9+33e-9)} pdej={2*((2*nf0)*27e-9+33e-9)} $ two-high stack doubled to pull down as an inverter
Np1e d1 datab0 vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ pulls up as an inverter into the stack's 4*nf fins
Np1f d1 zerob vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ pulls up as an inverter into the stack's 4*nf fins
Nn0e d0 data0 e0 vss nmos_lvt l=21n nfin={2*nf0} asej={(2*nf0)*891e-18} adej={(2*nf0)*891e-18} psej={2*((2*nf0)*27e-9+33e-9)} pdej={2*((2*nf0)*27e-9+33e-9)} $ two-high stack doubled to pull down as an inverter
Nn0f e0 zerob vss vss nmos_lvt l=21n nfin={2*nf0} asej={(2*nf0)*891e-18} adej={(2*nf0)*891e-18} psej={2*((2*nf0)*27e-9+33e-9)} pdej={2*((2*nf0)*27e-9+33e-9)} $ two-high stack doubled to pull down as an inverter
Np0e d0 data0 vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ pulls up as an inverter into the stack's 4*nf fins
Np0f d0 zerob vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ pulls up as an inverter into the stack's 4*nf fins

* b1 leg, positive side
Nn3a y3 ph s3a vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ ph at the top so the window opens on a discharged stack
Nn3b s3a phb s3b vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn3d s3b d3 vss vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Np3a y3 ph vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Np3b y3 phb vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ closes the window, pulls up as an inverter
Np3d y3 d3 vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Nn3o g3 y3 vss vss nmos_lvt l=21n nfin={16*nf1} asej={(16*nf1)*891e-18} adej={(16*nf1)*891e-18} psej={2*((16*nf1)*27e-9+33e-9)} pdej={2*((16*nf1)*27e-9+33e-9)} $ fanout of about eight into the leg gate
Np3o g3 y3 vdd vdd pmos_lvt l=21n nfin={16*nf1} asej={(16*nf1)*891e-18} adej={(16*nf1)*891e-18} psej={2*((16*nf1)*27e-9+33e-9)} pdej={2*((16*nf1)*27e-9+33e-9)} $ fanout of about eight into the leg gate

* b1 leg, negative side
Nn2a y2 ph s2a vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ ph at the top so the window opens on a discharged stack
Nn2b s2a phb s2b vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn2d s2b d2 vss vss nmos_lvt l=21n nfin={3*nf1} asej={(3*nf1)*891e-18} adej={(3*nf1)*891e-18} psej={2*((3*nf1)*27e-9+33e-9)} pdej={2*((3*nf1)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Np2a y2 ph vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Np2b y2 phb vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ closes the window, pulls up as an inverter
Np2d y2 d2 vdd vdd pmos_lvt l=21n nfin={nf1} asej={(nf1)*891e-18} adej={(nf1)*891e-18} psej={2*((nf1)*27e-9+33e-9)} pdej={2*((nf1)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Nn2o g2 y2 vss vss nmos_lvt l=21n nfin={16*nf1} asej={(16*nf1)*891e-18} adej={(16*nf1)*891e-18} psej={2*((16*nf1)*27e-9+33e-9)} pdej={2*((16*nf1)*27e-9+33e-9)} $ fanout of about eight into the leg gate
Np2o g2 y2 vdd vdd pmos_lvt l=21n nfin={16*nf1} asej={(16*nf1)*891e-18} adej={(16*nf1)*891e-18} psej={2*((16*nf1)*27e-9+33e-9)} pdej={2*((16*nf1)*27e-9+33e-9)} $ fanout of about eight into the leg gate

* b0 leg, positive side
Nn1a y1 ph s1a vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ ph at the top so the window opens on a discharged stack
Nn1b s1a phb s1b vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn1d s1b d1 vss vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Np1a y1 ph vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Np1b y1 phb vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ closes the window, pulls up as an inverter
Np1d y1 d1 vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Nn1o g1 y1 vss vss nmos_lvt l=21n nfin={16*nf0} asej={(16*nf0)*891e-18} adej={(16*nf0)*891e-18} psej={2*((16*nf0)*27e-9+33e-9)} pdej={2*((16*nf0)*27e-9+33e-9)} $ fanout of about eight into the leg gate
Np1o g1 y1 vdd vdd pmos_lvt l=21n nfin={16*nf0} asej={(16*nf0)*891e-18} adej={(16*nf0)*891e-18} psej={2*((16*nf0)*27e-9+33e-9)} pdej={2*((16*nf0)*27e-9+33e-9)} $ fanout of about eight into the leg gate

* b0 leg, negative side
Nn0a y0 ph s0a vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ ph at the top so the window opens on a discharged stack
Nn0b s0a phb s0b vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Nn0d s0b d0 vss vss nmos_lvt l=21n nfin={3*nf0} asej={(3*nf0)*891e-18} adej={(3*nf0)*891e-18} psej={2*((3*nf0)*27e-9+33e-9)} pdej={2*((3*nf0)*27e-9+33e-9)} $ three-high stack tripled to pull down as an inverter
Np0a y0 ph vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Np0b y0 phb vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ closes the window, pulls up as an inverter
Np0d y0 d0 vdd vdd pmos_lvt l=21n nfin={nf0} asej={(nf0)*891e-18} adej={(nf0)*891e-18} psej={2*((nf0)*27e-9+33e-9)} pdej={2*((nf0)*27e-9+33e-9)} $ one device alone pulls up as an inverter
Nn0o g0 y0 vss vss nmos_lvt l=21n nfin={16*nf0} asej={(16*nf0)*891e-18} adej={(16*nf0)*891e-18} psej={2*((16*nf0)*27e-9+33e-9)} pdej={2*((16*nf0)*27e-9+33e-9)} $ fanout of about eight into the leg gate
Np0o g0 y0 vdd vdd pmos_lvt l=21n nfin={16*nf0} asej={(16*nf0)*891e-18} adej={(16*nf0)*891e-18} psej={2*((16*nf0)*27e-9+33e-9)} pdej={2*((16*nf0)*27e-9+33e-9)} $ fanout of about eight into the leg gate

Cw_zerob zerob vss {cwire}
Cw_datab1 datab1 vss {cwire}
Cw_datab0 datab0 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_s3a s3a vss {cwire}
Cw_s3b s3b vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_s2a s2a vss {cwire}
Cw_s2b s2b vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_s1a s1a vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_s0a s0a vss {cwire}
Cw_s0b s0b vss {cwire}
.ends
