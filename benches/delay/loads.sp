* clock loads of the lane under test, shared by the decks

* clock gates of n strongarm slicers
.subckt slicer_clock_load clk vdd vss n=1
Ntail vss clk vss vss nmos_lvt l=21n nfin={16*n} $ slicer tail device
Npre1 vdd clk vdd vdd pmos_lvt l=21n nfin={4*n} $ two precharge devices of the slicer
Npre2 vdd clk vdd vdd pmos_lvt l=21n nfin={4*n} $ two precharge devices of the slicer
.ends

* local clock inverters of n flip-flops
.subckt flop_clock_load clk vdd vss n=1
Xa clk clkb vdd vss inv nf={2*n}
Xb clkb clki vdd vss inv nf={2*n}
Cw_clkb clkb vss {cwire*n}
Cw_clki clki vss {cwire*n}
.ends

