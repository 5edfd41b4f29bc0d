.subckt rx_term inp inn vdd vss
Rp vdd inp {50*rfactor}
Rn vdd inn {50*rfactor}
Cpadp inp vss {150f*cfactor}
Cpadn inn vss {150f*cfactor}
.ends
