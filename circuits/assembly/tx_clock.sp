.subckt tx_clock ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 clk_en vref clkp clkn vdd vss
xbias vref clk_en vbias tail_b1_0 tail_b0_0 tail_b1_1 tail_b0_1 tail_b1_2 tail_b0_2 tail_b1_3 tail_b0_3 vdd vss tx_bias scale=0.5
xfwd ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 clk_en tail_b1_0 tail_b0_0 tail_b1_1 tail_b0_1 tail_b1_2 tail_b0_2 tail_b1_3 tail_b0_3 clkp clkn vdd vss tx_clkfwd
xterm clkp clkn vdd vss tx_term

Cw_vbias vbias vss {cwire}
Cw_tail_b1_0 tail_b1_0 vss {cwire}
Cw_tail_b0_0 tail_b0_0 vss {cwire}
Cw_tail_b1_1 tail_b1_1 vss {cwire}
Cw_tail_b0_1 tail_b0_1 vss {cwire}
Cw_tail_b1_2 tail_b1_2 vss {cwire}
Cw_tail_b0_2 tail_b0_2 vss {cwire}
Cw_tail_b1_3 tail_b1_3 vss {cwire}
Cw_tail_b0_3 tail_b0_3 vss {cwire}
.ends
