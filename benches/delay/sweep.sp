* body of the sweep deck: phase 0 of the lane's clock path whole, with the other phases' chains on the
* shared code lines, on the spine phases of the shared deck
* run_delay.py writes the includes, the phase, code and trim sources and the control block around it

Vdd vdd 0 {vdd}
Vlane vdd_lane 0 {vdd}

Xd0 z0 ph0 vdd 0 spine_driver
Xd1 z1 ph1 vdd 0 spine_driver
Xd2 z2 ph2 vdd 0 spine_driver
Xd3 z3 ph3 vdd 0 spine_driver

* the other seven lanes stay on the spine
Xspine ph0 ph1 ph2 ph3 vdd 0 rx_lane_load lanes=7

Xlane ph0 ph1 ph2 ph3 dly0 dly1 dly2 dly3 dly4 dly5 dly6 pt0_0 pt0_1 pt0_2 pt0_3 pt0_4 vdd sclk0 ring_clk vdd_lane 0 lane_phase0

Xs0 sclk0 vdd 0 slicer_clock_load n=3
Xf0 sclk0 vdd 0 flop_clock_load n=2
Xr ring_clk vdd 0 flop_clock_load n=8
