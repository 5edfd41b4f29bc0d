* body of the shared deck: the shared clock path with its spine and one lane's clock
* run_delay.py writes the includes, the pad and code sources and the control block around it

* supplies, shared path and lane apart
Vdd vdd 0 {vdd}
Vclk vdd_clk 0 {vdd}
Vlane vdd_lane 0 {vdd}

* shared path enabled
Ven ens 0 {vdd}
Ren ens rx_clk_en 1k

* forwarded clock into the pads, 12.5 GHz with quarter-period edges as the channel leaves it
Vsp srcp 0 pulse({padcm-padside/2} {padcm+padside/2} 0 20p 20p 20p 80p)
Vsn srcn 0 pulse({padcm+padside/2} {padcm-padside/2} 0 20p 20p 20p 80p)
Rsp srcp clkp 50
Rsn srcn clkn 50

* shared path and a spine of eight lanes, seven of them lumped
Xrx clkp clkn rx_clk_en ph0 ph1 ph2 ph3 wclk_rx vdd_clk 0 rx_clock
Xspine ph0 ph1 ph2 ph3 vdd 0 rx_lane_load lanes=7
Xword wclk_rx vdd 0 flop_clock_load

* the lane under test
Xlane ph0 ph1 ph2 ph3 dly0 dly1 dly2 dly3 dly4 dly5 dly6 pt0_0 pt0_1 pt0_2 pt0_3 pt0_4 pt1_0 pt1_1 pt1_2 pt1_3 pt1_4 pt2_0 pt2_1 pt2_2 pt2_3 pt2_4 pt3_0 pt3_1 pt3_2 pt3_3 pt3_4 vdd sclk0 sclk1 sclk2 sclk3 ring_clk vdd_lane 0 rx_lane_clock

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
