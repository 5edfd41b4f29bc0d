* clock loads of the lane under test, shared by both decks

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

* three slicers and two retiming flops on each slicer clock, eight slot flops on the ring clock
Xs0 sclk0 vdd 0 slicer_clock_load n=3
Xs1 sclk1 vdd 0 slicer_clock_load n=3
Xs2 sclk2 vdd 0 slicer_clock_load n=3
Xs3 sclk3 vdd 0 slicer_clock_load n=3
Xf0 sclk0 vdd 0 flop_clock_load n=2
Xf1 sclk1 vdd 0 flop_clock_load n=2
Xf2 sclk2 vdd 0 flop_clock_load n=2
Xf3 sclk3 vdd 0 flop_clock_load n=2
Xr ring_clk vdd 0 flop_clock_load n=8
