.subckt tx_line ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3
+ main_b1_0 main_b0_0 post1_b1_0 post1_b0_0 post2_b1_0 post2_b0_0
+ main_b1_1 main_b0_1 post1_b1_1 post1_b0_1 post2_b1_1 post2_b0_1
+ main_b1_2 main_b0_2 post1_b1_2 post1_b0_2 post2_b1_2 post2_b0_2
+ main_b1_3 main_b0_3 post1_b1_3 post1_b0_3 post2_b1_3 post2_b0_3
+ zero tx_en vref tap1_0 tap1_1 tap1_2 tap1_3 tap2_0 tap2_1 tap2_2 outp outn vdd vss

* bias and shared tap tails
xbias vref tx_en vbias tail_b1_0 tail_b0_0 tail_b1_1 tail_b0_1 tail_b1_2 tail_b0_2 tail_b1_3 tail_b0_3 vdd vss tx_bias
xtapdac tap1_0 tap1_1 tap1_2 tap1_3 tap2_0 tap2_1 tap2_2 vbias tail1_0 tail1_1 tail2_0 tail2_1 vdd vss tx_tapdac

* driver 0
xgmain_0 main_b0_0 main_b1_0 ph0 phb1 zero gmain0_0 gmain1_0 gmain2_0 gmain3_0 vdd vss tx_gate nf1=4 nf0=2
xlmain1_0 gmain3_0 gmain2_0 tail_b1_0 outp outn vdd vss tx_leg nf=512
xlmain0_0 gmain1_0 gmain0_0 tail_b0_0 outp outn vdd vss tx_leg nf=256
xgpost1_0 post1_b0_0 post1_b1_0 ph1 phb2 zero gpost10_0 gpost11_0 gpost12_0 gpost13_0 vdd vss tx_gate nf1=2 nf0=1
xlpost11_0 gpost13_0 gpost12_0 tail1_1 outn outp vdd vss tx_leg nf=240
xlpost10_0 gpost11_0 gpost10_0 tail1_0 outn outp vdd vss tx_leg nf=120
xgpost2_0 post2_b0_0 post2_b1_0 ph2 phb3 zero gpost20_0 gpost21_0 gpost22_0 gpost23_0 vdd vss tx_gate nf1=1 nf0=1
xlpost21_0 gpost23_0 gpost22_0 tail2_1 outn outp vdd vss tx_leg nf=112
xlpost20_0 gpost21_0 gpost20_0 tail2_0 outn outp vdd vss tx_leg nf=56

* driver 1
xgmain_1 main_b0_1 main_b1_1 ph1 phb2 zero gmain0_1 gmain1_1 gmain2_1 gmain3_1 vdd vss tx_gate nf1=4 nf0=2
xlmain1_1 gmain3_1 gmain2_1 tail_b1_1 outp outn vdd vss tx_leg nf=512
xlmain0_1 gmain1_1 gmain0_1 tail_b0_1 outp outn vdd vss tx_leg nf=256
xgpost1_1 post1_b0_1 post1_b1_1 ph2 phb3 zero gpost10_1 gpost11_1 gpost12_1 gpost13_1 vdd vss tx_gate nf1=2 nf0=1
xlpost11_1 gpost13_1 gpost12_1 tail1_1 outn outp vdd vss tx_leg nf=240
xlpost10_1 gpost11_1 gpost10_1 tail1_0 outn outp vdd vss tx_leg nf=120
xgpost2_1 post2_b0_1 post2_b1_1 ph3 phb0 zero gpost20_1 gpost21_1 gpost22_1 gpost23_1 vdd vss tx_gate nf1=1 nf0=1
xlpost21_1 gpost23_1 gpost22_1 tail2_1 outn outp vdd vss tx_leg nf=112
xlpost20_1 gpost21_1 gpost20_1 tail2_0 outn outp vdd vss tx_leg nf=56

* driver 2
xgmain_2 main_b0_2 main_b1_2 ph2 phb3 zero gmain0_2 gmain1_2 gmain2_2 gmain3_2 vdd vss tx_gate nf1=4 nf0=2
xlmain1_2 gmain3_2 gmain2_2 tail_b1_2 outp outn vdd vss tx_leg nf=512
xlmain0_2 gmain1_2 gmain0_2 tail_b0_2 outp outn vdd vss tx_leg nf=256
xgpost1_2 post1_b0_2 post1_b1_2 ph3 phb0 zero gpost10_2 gpost11_2 gpost12_2 gpost13_2 vdd vss tx_gate nf1=2 nf0=1
xlpost11_2 gpost13_2 gpost12_2 tail1_1 outn outp vdd vss tx_leg nf=240
xlpost10_2 gpost11_2 gpost10_2 tail1_0 outn outp vdd vss tx_leg nf=120
xgpost2_2 post2_b0_2 post2_b1_2 ph0 phb1 zero gpost20_2 gpost21_2 gpost22_2 gpost23_2 vdd vss tx_gate nf1=1 nf0=1
xlpost21_2 gpost23_2 gpost22_2 tail2_1 outn outp vdd vss tx_leg nf=112
xlpost20_2 gpost21_2 gpost20_2 tail2_0 outn outp vdd vss tx_leg nf=56

* driver 3
xgmain_3 main_b0_3 main_b1_3 ph3 phb0 zero gmain0_3 gmain1_3 gmain2_3 gmain3_3 vdd vss tx_gate nf1=4 nf0=2
xlmain1_3 gmain3_3 gmain2_3 tail_b1_3 outp outn vdd vss tx_leg nf=512
xlmain0_3 gmain1_3 gmain0_3 tail_b0_3 outp outn vdd vss tx_leg nf=256
xgpost1_3 post1_b0_3 post1_b1_3 ph0 phb1 zero gpost10_3 gpost11_3 gpost12_3 gpost13_3 vdd vss tx_gate nf1=2 nf0=1
xlpost11_3 gpost13_3 gpost12_3 tail1_1 outn outp vdd vss tx_leg nf=240
xlpost10_3 gpost11_3 gpost10_3 tail1_0 outn outp vdd vss tx_leg nf=120
xgpost2_3 post2_b0_3 post2_b1_3 ph1 phb2 zero gpost20_3 gpost21_3 gpost22_3 gpost23_3 vdd vss tx_gate nf1=1 nf0=1
xlpost21_3 gpost23_3 gpost22_3 tail2_1 outn outp vdd vss tx_leg nf=112
xlpost20_3 gpost21_3 gpost20_3 tail2_0 outn outp vdd vss tx_leg nf=56

xterm outp outn vdd vss tx_term

Cw_vbias vbias vss {cwire}
Cw_tail1_0 tail1_0 vss {cwire}
Cw_tail1_1 tail1_1 vss {cwire}
Cw_tail2_0 tail2_0 vss {cwire}
Cw_tail2_1 tail2_1 vss {cwire}
Cw_tail_b1_0 tail_b1_0 vss {cwire}
Cw_tail_b0_0 tail_b0_0 vss {cwire}
Cw_tail_b1_1 tail_b1_1 vss {cwire}
Cw_tail_b0_1 tail_b0_1 vss {cwire}
Cw_tail_b1_2 tail_b1_2 vss {cwire}
Cw_tail_b0_2 tail_b0_2 vss {cwire}
Cw_tail_b1_3 tail_b1_3 vss {cwire}
Cw_tail_b0_3 tail_b0_3 vss {cwire}
Cw_gmain0_0 gmain0_0 vss {cwire}
Cw_gmain1_0 gmain1_0 vss {cwire}
Cw_gmain2_0 gmain2_0 vss {cwire}
Cw_gmain3_0 gmain3_0 vss {cwire}
Cw_gpost10_0 gpost10_0 vss {cwire}
Cw_gpost11_0 gpost11_0 vss {cwire}
Cw_gpost12_0 gpost12_0 vss {cwire}
Cw_gpost13_0 gpost13_0 vss {cwire}
Cw_gpost20_0 gpost20_0 vss {cwire}
Cw_gpost21_0 gpost21_0 vss {cwire}
Cw_gpost22_0 gpost22_0 vss {cwire}
Cw_gpost23_0 gpost23_0 vss {cwire}
Cw_gmain0_1 gmain0_1 vss {cwire}
Cw_gmain1_1 gmain1_1 vss {cwire}
Cw_gmain2_1 gmain2_1 vss {cwire}
Cw_gmain3_1 gmain3_1 vss {cwire}
Cw_gpost10_1 gpost10_1 vss {cwire}
Cw_gpost11_1 gpost11_1 vss {cwire}
Cw_gpost12_1 gpost12_1 vss {cwire}
Cw_gpost13_1 gpost13_1 vss {cwire}
Cw_gpost20_1 gpost20_1 vss {cwire}
Cw_gpost21_1 gpost21_1 vss {cwire}
Cw_gpost22_1 gpost22_1 vss {cwire}
Cw_gpost23_1 gpost23_1 vss {cwire}
Cw_gmain0_2 gmain0_2 vss {cwire}
Cw_gmain1_2 gmain1_2 vss {cwire}
Cw_gmain2_2 gmain2_2 vss {cwire}
Cw_gmain3_2 gmain3_2 vss {cwire}
Cw_gpost10_2 gpost10_2 vss {cwire}
Cw_gpost11_2 gpost11_2 vss {cwire}
Cw_gpost12_2 gpost12_2 vss {cwire}
Cw_gpost13_2 gpost13_2 vss {cwire}
Cw_gpost20_2 gpost20_2 vss {cwire}
Cw_gpost21_2 gpost21_2 vss {cwire}
Cw_gpost22_2 gpost22_2 vss {cwire}
Cw_gpost23_2 gpost23_2 vss {cwire}
Cw_gmain0_3 gmain0_3 vss {cwire}
Cw_gmain1_3 gmain1_3 vss {cwire}
Cw_gmain2_3 gmain2_3 vss {cwire}
Cw_gmain3_3 gmain3_3 vss {cwire}
Cw_gpost10_3 gpost10_3 vss {cwire}
Cw_gpost11_3 gpost11_3 vss {cwire}
Cw_gpost12_3 gpost12_3 vss {cwire}
Cw_gpost13_3 gpost13_3 vss {cwire}
Cw_gpost20_3 gpost20_3 vss {cwire}
Cw_gpost21_3 gpost21_3 vss {cwire}
Cw_gpost22_3 gpost22_3 vss {cwire}
Cw_gpost23_3 gpost23_3 vss {cwire}
.ends
