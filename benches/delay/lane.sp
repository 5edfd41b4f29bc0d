* body of the lane deck: one lane's clock path on the spine phases of the shared deck
* run_delay.py writes the includes, the phase, code and trim sources and the control block around it

Vdd vdd 0 {vdd}
Vlane vdd_lane 0 {vdd}

Xd0 z0 ph0 vdd 0 spine_driver
Xd1 z1 ph1 vdd 0 spine_driver
Xd2 z2 ph2 vdd 0 spine_driver
Xd3 z3 ph3 vdd 0 spine_driver

* the other seven lanes stay on the spine
Xspine ph0 ph1 ph2 ph3 vdd 0 rx_lane_load lanes=7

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
