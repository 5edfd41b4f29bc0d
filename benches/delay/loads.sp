* clock loads of the lane under test, shared by the decks

* clock gates of n strongarm slicers
.subckt slicer_clock_load clk vdd vss n=1
Ntail vss clk vss vss nmos_lvt l=21n nfin={16*n} asej={(16*n)*891e-18} adej={(16*n)*891e-18} psej={2*((16*n)*27e-9+33e-9)} pdej={2*((16*n)*27e-9+33e-9)} $ slicer tail device
Npre1 vdd clk vdd vdd pmos_lvt l=21n nfin={4*n} asej={(4*n)*891e-18} adej={(4*n)*891e-18} psej={2*((4*n)*27e-9+33e-9)} pdej={2*((4*n)*27e-9+33e-9)} $ two precharge devices of the slicer
Npre2 vdd clk vdd vdd pmos_lvt l=21n nfin={4*n} asej={(4*n)*891e-18} adej={(4*n)*891e-18} psej={2*((4*n)*27e-9+33e-9)} pdej={2*((4*n)*27e-9+33e-9)} $ two precharge devices of the slicer
.ends

* local clock inverters of n flip-flops
.subckt flop_clock_load clk vdd vss n=1
Xa clk clkb vdd vss inv nf={2*n}
Xb clkb clki vdd vss inv nf={2*n}
Cw_clkb clkb vss {cwire*n}
Cw_clki clki vss {cwire*n}
.ends

