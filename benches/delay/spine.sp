* each spine phase is driven as clk_cmos drives it, by its two input inverters, its gate with the enable
* high and its ten-fin driver
.subckt spine_driver z ph vdd vss
Xa z y vdd vss inv nf=2
Xb y w vdd vss inv nf=2
Xg w vdd x vdd vss nand2 nf=3
Xd x ph vdd vss inv nf=10
Cw_y y vss {cwire}
Cw_w w vss {cwire}
Cw_x x vss {cwire}
.ends
