.subckt tx_term outp outn vdd vss
Rp vdd outp {50*rfactor}
Rn vdd outn {50*rfactor}
Cpadp outp vss {150f*cfactor}
Cpadn outn vss {150f*cfactor}
.ends
