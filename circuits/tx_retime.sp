.subckt tx_retime b1 b0 clkm clk1 clk2 main_b1 main_b0 post1_b1 post1_b0 post2_b1 post2_b0 vdd vss
* each copy is taken two phases ahead of its own window

* main on ph(i-2)
Xm1 b1 clkm main_b1 vdd vss dff
Xm0 b0 clkm main_b0 vdd vss dff

* post-1 on ph(i-1)
Xp11 b1 clk1 post1_b1 vdd vss dff
Xp10 b0 clk1 post1_b0 vdd vss dff

* post-2 on ph(i), the edge that launches the next stream value
Xp21 b1 clk2 post2_b1 vdd vss dff
Xp20 b0 clk2 post2_b0 vdd vss dff
.ends
