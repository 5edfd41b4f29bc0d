.subckt tx_clkbuf ph_in0 ph_in1 ph_in2 ph_in3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 clk0 clk1 clk2 clk3 vdd vss
* phb(i) is taken from ph_in(i+2), which is the same waveform half a period later.
* every output then has the same chain and no path carries an extra inversion.

* window phases
* at nf=4 the window edges took 42 ps at ss_cold, the leg gates peaked at 0.55 V within a window, and
* each driver's level followed its own gates' mismatch by about 4 percent a picosecond of window
Xph0a ph_in0 ph0x vdd vss inv nf=4 $ drives the window buffer at fanout two
Xph0b ph0x ph0 vdd vss inv nf=8 $ window gates and the clock's blend, about 136 fins
Xph1a ph_in1 ph1x vdd vss inv nf=4 $ drives the window buffer at fanout two
Xph1b ph1x ph1 vdd vss inv nf=8 $ window gates and the clock's blend, about 136 fins
Xph2a ph_in2 ph2x vdd vss inv nf=4 $ drives the window buffer at fanout two
Xph2b ph2x ph2 vdd vss inv nf=8 $ window gates and the clock's blend, about 136 fins
Xph3a ph_in3 ph3x vdd vss inv nf=4 $ drives the window buffer at fanout two
Xph3b ph3x ph3 vdd vss inv nf=8 $ window gates and the clock's blend, about 136 fins

* window complements
Xphb0a ph_in2 phb0x vdd vss inv nf=4 $ drives the window buffer at fanout two
Xphb0b phb0x phb0 vdd vss inv nf=8 $ window gates and the clock's blend, about 136 fins
Xphb1a ph_in3 phb1x vdd vss inv nf=4 $ drives the window buffer at fanout two
Xphb1b phb1x phb1 vdd vss inv nf=8 $ window gates and the clock's blend, about 136 fins
Xphb2a ph_in0 phb2x vdd vss inv nf=4 $ drives the window buffer at fanout two
Xphb2b phb2x phb2 vdd vss inv nf=8 $ window gates and the clock's blend, about 136 fins
Xphb3a ph_in1 phb3x vdd vss inv nf=4 $ drives the window buffer at fanout two
Xphb3b phb3x phb3 vdd vss inv nf=8 $ window gates and the clock's blend, about 136 fins

* flop clocks, kept off the window lines
Xclk0a ph_in0 clk0x vdd vss inv nf=2 $ same input load on every phase
Xclk0b clk0x clk0 vdd vss inv nf=8 $ up to seventeen flop clock inputs
Xclk1a ph_in1 clk1x vdd vss inv nf=2 $ same input load on every phase
Xclk1b clk1x clk1 vdd vss inv nf=8 $ up to seventeen flop clock inputs
Xclk2a ph_in2 clk2x vdd vss inv nf=2 $ same input load on every phase
Xclk2b clk2x clk2 vdd vss inv nf=8 $ up to seventeen flop clock inputs
Xclk3a ph_in3 clk3x vdd vss inv nf=2 $ same input load on every phase
Xclk3b clk3x clk3 vdd vss inv nf=8 $ up to seventeen flop clock inputs

Cw_ph0x ph0x vss {cwire}
Cw_ph1x ph1x vss {cwire}
Cw_ph2x ph2x vss {cwire}
Cw_ph3x ph3x vss {cwire}
Cw_phb0x phb0x vss {cwire}
Cw_phb1x phb1x vss {cwire}
Cw_phb2x phb2x vss {cwire}
Cw_phb3x phb3x vss {cwire}
Cw_clk0x clk0x vss {cwire}
Cw_clk1x clk1x vss {cwire}
Cw_clk2x clk2x vss {cwire}
Cw_clk3x clk3x vss {cwire}
.ends
