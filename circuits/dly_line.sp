.subckt dly_line ph0 ph1 ph2 ph3 dly0 dly1 dly2 dly3 dly4 dly5 dly6 pt0_0 pt0_1 pt0_2 pt0_3 pt0_4 pt1_0 pt1_1 pt1_2 pt1_3 pt1_4 pt2_0 pt2_1 pt2_2 pt2_3 pt2_4 pt3_0 pt3_1 pt3_2 pt3_3 pt3_4 phd0 phd1 phd2 phd3 vdd vss unit=6

* code buffers
* cb2 carries sixteen units, twice cb1
Xb0 dly0 cb0 vdd vss inv nf=8
Xb1 dly1 cb1 vdd vss inv nf=8
Xb2 dly2 cb2 vdd vss inv nf=12

* upper code, two-bit thermometers of each half
* h1, h3, l1 and l3 each drive four to six segment drivers, so they are tapered up from the pins
Xh1b dly6 dly5 h1b vdd vss nor2 nf=8
Xh1 h1b h1 vdd vss inv nf=32
Xh3b dly6 dly5 h3b vdd vss nand2 nf=8
Xh3 h3b h3 vdd vss inv nf=32
Xl1b dly4 dly3 l1b vdd vss nor2 nf=8
Xl1 l1b l1 vdd vss inv nf=32
Xl3b dly4 dly3 l3b vdd vss nand2 nf=8
Xl3 l3b l3 vdd vss inv nf=32

* segment lines, low while the segment load is on
* each line carries eight loads of four units, their gates and the junctions of both their sides
* drivers of 24 fins settle a line to 10 percent within about 56 ps at ss_hot, 8 fins took 96 ps
Xc1 h1 l1 c1 vdd vss nor2 nf=24
Xc2 h1 dly4 c2 vdd vss nor2 nf=24
Xc3 h1 l3 c3 vdd vss nor2 nf=24
Xc4 dly6 dly5 c4 vdd vss nor2 nf=24
Xc5 h1 l1 dly6 c5 vdd vss aoi21 nf=24
Xc6 h1 dly4 dly6 c6 vdd vss aoi21 nf=24
Xc7 h1 l3 dly6 c7 vdd vss aoi21 nf=24
Xc8 dly6 c8 vdd vss inv nf=24
Xc9 dly6 l1 h3 c9 vdd vss aoi21 nf=24
Xc10 dly6 dly4 h3 c10 vdd vss aoi21 nf=24
Xc11 dly6 l3 h3 c11 vdd vss aoi21 nf=24
Xc12 dly6 dly5 c12 vdd vss nand2 nf=24
Xc13 h3 l1 c13 vdd vss nand2 nf=24
Xc14 h3 dly4 c14 vdd vss nand2 nf=24
Xc15 h3 l3 c15 vdd vss nand2 nf=24

* each load is an nmos gate on a stage output with source and drain on a code line
* a low line lets the channel form and adds the gate capacitance, a high line never inverts it
* every segment loads two adjacent stages so that rising and falling edges move alike
* stages of four fins keep the loaded edges short at ss_hot, where two-fin stages made the upper steps grow
* the last stage pair carries the phase trim alone, so that no segment load adds to its edges
* the stages driving that pair take five and six fins, so that at code 31 its nodes swing to within 15 percent
* of the rails at ss_hot, where four fins with junction loads stopped 25 percent short

* phase 0
Xi0 ph0 a0 vdd vss inv nf=2
Xs0_1 a0 n1_0 vdd vss inv nf=4
Xs0_2 n1_0 n2_0 vdd vss inv nf=4
Xs0_3 n2_0 n3_0 vdd vss inv nf=4
Xs0_4 n3_0 n4_0 vdd vss inv nf=4
Xs0_5 n4_0 n5_0 vdd vss inv nf=4
Xs0_6 n5_0 n6_0 vdd vss inv nf=4
Xs0_7 n6_0 n7_0 vdd vss inv nf=4
Xs0_8 n7_0 n8_0 vdd vss inv nf=4
Xs0_9 n8_0 n9_0 vdd vss inv nf=4
Xs0_10 n9_0 n10_0 vdd vss inv nf=4
Xs0_11 n10_0 n11_0 vdd vss inv nf=5
Xs0_12 n11_0 n12_0 vdd vss inv nf=6
Xo0 n12_0 phd0 vdd vss inv nf=4
Xt0 n11_0 n12_0 pt0_0 pt0_1 pt0_2 pt0_3 pt0_4 vdd vss phase_trim
Nl0_1_1 c1 n1_0 c1 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_1_2 c1 n2_0 c1 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_2_3 c2 n3_0 c2 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_2_4 c2 n4_0 c2 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_3_5 c3 n5_0 c3 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_3_6 c3 n6_0 c3 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_4_7 c4 n7_0 c4 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_4_8 c4 n8_0 c4 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_5_9 c5 n9_0 c5 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_5_10 c5 n10_0 c5 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_6_1 c6 n1_0 c6 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_6_2 c6 n2_0 c6 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_7_3 c7 n3_0 c7 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_7_4 c7 n4_0 c7 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_8_5 c8 n5_0 c8 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_8_6 c8 n6_0 c8 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_9_7 c9 n7_0 c9 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_9_8 c9 n8_0 c9 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_10_9 c10 n9_0 c10 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_10_10 c10 n10_0 c10 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_11_1 c11 n1_0 c11 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_11_2 c11 n2_0 c11 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_12_3 c12 n3_0 c12 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_12_4 c12 n4_0 c12 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_13_5 c13 n5_0 c13 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_13_6 c13 n6_0 c13 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_14_7 c14 n7_0 c14 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_14_8 c14 n8_0 c14 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_15_9 c15 n9_0 c15 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_15_10 c15 n10_0 c15 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl0_b0_1 cb0 n1_0 cb0 vss nmos_lvt l=21n nfin={floor(unit/2)} asej={(floor(unit/2))*891e-18} adej={(floor(unit/2))*891e-18} psej={2*((floor(unit/2))*27e-9+33e-9)} pdej={2*((floor(unit/2))*27e-9+33e-9)} $ one unit split over the pair, a rising node alone weighs less
Nl0_b0_2 cb0 n2_0 cb0 vss nmos_lvt l=21n nfin={unit-floor(unit/2)} asej={(unit-floor(unit/2))*891e-18} adej={(unit-floor(unit/2))*891e-18} psej={2*((unit-floor(unit/2))*27e-9+33e-9)} pdej={2*((unit-floor(unit/2))*27e-9+33e-9)} $ one unit split over the pair, a rising node alone weighs less
Nl0_b1_5 cb1 n5_0 cb1 vss nmos_lvt l=21n nfin={unit} asej={(unit)*891e-18} adej={(unit)*891e-18} psej={2*((unit)*27e-9+33e-9)} pdej={2*((unit)*27e-9+33e-9)} $ one unit each side of the pair
Nl0_b1_6 cb1 n6_0 cb1 vss nmos_lvt l=21n nfin={unit} asej={(unit)*891e-18} adej={(unit)*891e-18} psej={2*((unit)*27e-9+33e-9)} pdej={2*((unit)*27e-9+33e-9)} $ one unit each side of the pair
Nl0_b2_7 cb2 n7_0 cb2 vss nmos_lvt l=21n nfin={2*unit} asej={(2*unit)*891e-18} adej={(2*unit)*891e-18} psej={2*((2*unit)*27e-9+33e-9)} pdej={2*((2*unit)*27e-9+33e-9)} $ two units each side of the pair
Nl0_b2_8 cb2 n8_0 cb2 vss nmos_lvt l=21n nfin={2*unit} asej={(2*unit)*891e-18} adej={(2*unit)*891e-18} psej={2*((2*unit)*27e-9+33e-9)} pdej={2*((2*unit)*27e-9+33e-9)} $ two units each side of the pair

* phase 1
Xi1 ph1 a1 vdd vss inv nf=2
Xs1_1 a1 n1_1 vdd vss inv nf=4
Xs1_2 n1_1 n2_1 vdd vss inv nf=4
Xs1_3 n2_1 n3_1 vdd vss inv nf=4
Xs1_4 n3_1 n4_1 vdd vss inv nf=4
Xs1_5 n4_1 n5_1 vdd vss inv nf=4
Xs1_6 n5_1 n6_1 vdd vss inv nf=4
Xs1_7 n6_1 n7_1 vdd vss inv nf=4
Xs1_8 n7_1 n8_1 vdd vss inv nf=4
Xs1_9 n8_1 n9_1 vdd vss inv nf=4
Xs1_10 n9_1 n10_1 vdd vss inv nf=4
Xs1_11 n10_1 n11_1 vdd vss inv nf=5
Xs1_12 n11_1 n12_1 vdd vss inv nf=6
Xo1 n12_1 phd1 vdd vss inv nf=4
Xt1 n11_1 n12_1 pt1_0 pt1_1 pt1_2 pt1_3 pt1_4 vdd vss phase_trim
Nl1_1_1 c1 n1_1 c1 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_1_2 c1 n2_1 c1 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_2_3 c2 n3_1 c2 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_2_4 c2 n4_1 c2 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_3_5 c3 n5_1 c3 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_3_6 c3 n6_1 c3 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_4_7 c4 n7_1 c4 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_4_8 c4 n8_1 c4 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_5_9 c5 n9_1 c5 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_5_10 c5 n10_1 c5 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_6_1 c6 n1_1 c6 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_6_2 c6 n2_1 c6 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_7_3 c7 n3_1 c7 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_7_4 c7 n4_1 c7 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_8_5 c8 n5_1 c8 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_8_6 c8 n6_1 c8 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_9_7 c9 n7_1 c9 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_9_8 c9 n8_1 c9 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_10_9 c10 n9_1 c10 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_10_10 c10 n10_1 c10 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_11_1 c11 n1_1 c11 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_11_2 c11 n2_1 c11 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_12_3 c12 n3_1 c12 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_12_4 c12 n4_1 c12 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_13_5 c13 n5_1 c13 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_13_6 c13 n6_1 c13 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_14_7 c14 n7_1 c14 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_14_8 c14 n8_1 c14 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_15_9 c15 n9_1 c15 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_15_10 c15 n10_1 c15 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl1_b0_1 cb0 n1_1 cb0 vss nmos_lvt l=21n nfin={floor(unit/2)} asej={(floor(unit/2))*891e-18} adej={(floor(unit/2))*891e-18} psej={2*((floor(unit/2))*27e-9+33e-9)} pdej={2*((floor(unit/2))*27e-9+33e-9)} $ one unit split over the pair, a rising node alone weighs less
Nl1_b0_2 cb0 n2_1 cb0 vss nmos_lvt l=21n nfin={unit-floor(unit/2)} asej={(unit-floor(unit/2))*891e-18} adej={(unit-floor(unit/2))*891e-18} psej={2*((unit-floor(unit/2))*27e-9+33e-9)} pdej={2*((unit-floor(unit/2))*27e-9+33e-9)} $ one unit split over the pair, a rising node alone weighs less
Nl1_b1_5 cb1 n5_1 cb1 vss nmos_lvt l=21n nfin={unit} asej={(unit)*891e-18} adej={(unit)*891e-18} psej={2*((unit)*27e-9+33e-9)} pdej={2*((unit)*27e-9+33e-9)} $ one unit each side of the pair
Nl1_b1_6 cb1 n6_1 cb1 vss nmos_lvt l=21n nfin={unit} asej={(unit)*891e-18} adej={(unit)*891e-18} psej={2*((unit)*27e-9+33e-9)} pdej={2*((unit)*27e-9+33e-9)} $ one unit each side of the pair
Nl1_b2_7 cb2 n7_1 cb2 vss nmos_lvt l=21n nfin={2*unit} asej={(2*unit)*891e-18} adej={(2*unit)*891e-18} psej={2*((2*unit)*27e-9+33e-9)} pdej={2*((2*unit)*27e-9+33e-9)} $ two units each side of the pair
Nl1_b2_8 cb2 n8_1 cb2 vss nmos_lvt l=21n nfin={2*unit} asej={(2*unit)*891e-18} adej={(2*unit)*891e-18} psej={2*((2*unit)*27e-9+33e-9)} pdej={2*((2*unit)*27e-9+33e-9)} $ two units each side of the pair

* phase 2
Xi2 ph2 a2 vdd vss inv nf=2
Xs2_1 a2 n1_2 vdd vss inv nf=4
Xs2_2 n1_2 n2_2 vdd vss inv nf=4
Xs2_3 n2_2 n3_2 vdd vss inv nf=4
Xs2_4 n3_2 n4_2 vdd vss inv nf=4
Xs2_5 n4_2 n5_2 vdd vss inv nf=4
Xs2_6 n5_2 n6_2 vdd vss inv nf=4
Xs2_7 n6_2 n7_2 vdd vss inv nf=4
Xs2_8 n7_2 n8_2 vdd vss inv nf=4
Xs2_9 n8_2 n9_2 vdd vss inv nf=4
Xs2_10 n9_2 n10_2 vdd vss inv nf=4
Xs2_11 n10_2 n11_2 vdd vss inv nf=5
Xs2_12 n11_2 n12_2 vdd vss inv nf=6
Xo2 n12_2 phd2 vdd vss inv nf=4
Xt2 n11_2 n12_2 pt2_0 pt2_1 pt2_2 pt2_3 pt2_4 vdd vss phase_trim
Nl2_1_1 c1 n1_2 c1 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_1_2 c1 n2_2 c1 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_2_3 c2 n3_2 c2 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_2_4 c2 n4_2 c2 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_3_5 c3 n5_2 c3 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_3_6 c3 n6_2 c3 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_4_7 c4 n7_2 c4 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_4_8 c4 n8_2 c4 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_5_9 c5 n9_2 c5 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_5_10 c5 n10_2 c5 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_6_1 c6 n1_2 c6 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_6_2 c6 n2_2 c6 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_7_3 c7 n3_2 c7 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_7_4 c7 n4_2 c7 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_8_5 c8 n5_2 c8 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_8_6 c8 n6_2 c8 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_9_7 c9 n7_2 c9 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_9_8 c9 n8_2 c9 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_10_9 c10 n9_2 c10 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_10_10 c10 n10_2 c10 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_11_1 c11 n1_2 c11 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_11_2 c11 n2_2 c11 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_12_3 c12 n3_2 c12 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_12_4 c12 n4_2 c12 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_13_5 c13 n5_2 c13 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_13_6 c13 n6_2 c13 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_14_7 c14 n7_2 c14 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_14_8 c14 n8_2 c14 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_15_9 c15 n9_2 c15 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_15_10 c15 n10_2 c15 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl2_b0_1 cb0 n1_2 cb0 vss nmos_lvt l=21n nfin={floor(unit/2)} asej={(floor(unit/2))*891e-18} adej={(floor(unit/2))*891e-18} psej={2*((floor(unit/2))*27e-9+33e-9)} pdej={2*((floor(unit/2))*27e-9+33e-9)} $ one unit split over the pair, a rising node alone weighs less
Nl2_b0_2 cb0 n2_2 cb0 vss nmos_lvt l=21n nfin={unit-floor(unit/2)} asej={(unit-floor(unit/2))*891e-18} adej={(unit-floor(unit/2))*891e-18} psej={2*((unit-floor(unit/2))*27e-9+33e-9)} pdej={2*((unit-floor(unit/2))*27e-9+33e-9)} $ one unit split over the pair, a rising node alone weighs less
Nl2_b1_5 cb1 n5_2 cb1 vss nmos_lvt l=21n nfin={unit} asej={(unit)*891e-18} adej={(unit)*891e-18} psej={2*((unit)*27e-9+33e-9)} pdej={2*((unit)*27e-9+33e-9)} $ one unit each side of the pair
Nl2_b1_6 cb1 n6_2 cb1 vss nmos_lvt l=21n nfin={unit} asej={(unit)*891e-18} adej={(unit)*891e-18} psej={2*((unit)*27e-9+33e-9)} pdej={2*((unit)*27e-9+33e-9)} $ one unit each side of the pair
Nl2_b2_7 cb2 n7_2 cb2 vss nmos_lvt l=21n nfin={2*unit} asej={(2*unit)*891e-18} adej={(2*unit)*891e-18} psej={2*((2*unit)*27e-9+33e-9)} pdej={2*((2*unit)*27e-9+33e-9)} $ two units each side of the pair
Nl2_b2_8 cb2 n8_2 cb2 vss nmos_lvt l=21n nfin={2*unit} asej={(2*unit)*891e-18} adej={(2*unit)*891e-18} psej={2*((2*unit)*27e-9+33e-9)} pdej={2*((2*unit)*27e-9+33e-9)} $ two units each side of the pair

* phase 3
Xi3 ph3 a3 vdd vss inv nf=2
Xs3_1 a3 n1_3 vdd vss inv nf=4
Xs3_2 n1_3 n2_3 vdd vss inv nf=4
Xs3_3 n2_3 n3_3 vdd vss inv nf=4
Xs3_4 n3_3 n4_3 vdd vss inv nf=4
Xs3_5 n4_3 n5_3 vdd vss inv nf=4
Xs3_6 n5_3 n6_3 vdd vss inv nf=4
Xs3_7 n6_3 n7_3 vdd vss inv nf=4
Xs3_8 n7_3 n8_3 vdd vss inv nf=4
Xs3_9 n8_3 n9_3 vdd vss inv nf=4
Xs3_10 n9_3 n10_3 vdd vss inv nf=4
Xs3_11 n10_3 n11_3 vdd vss inv nf=5
Xs3_12 n11_3 n12_3 vdd vss inv nf=6
Xo3 n12_3 phd3 vdd vss inv nf=4
Xt3 n11_3 n12_3 pt3_0 pt3_1 pt3_2 pt3_3 pt3_4 vdd vss phase_trim
Nl3_1_1 c1 n1_3 c1 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_1_2 c1 n2_3 c1 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_2_3 c2 n3_3 c2 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_2_4 c2 n4_3 c2 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_3_5 c3 n5_3 c3 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_3_6 c3 n6_3 c3 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_4_7 c4 n7_3 c4 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_4_8 c4 n8_3 c4 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_5_9 c5 n9_3 c5 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_5_10 c5 n10_3 c5 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_6_1 c6 n1_3 c6 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_6_2 c6 n2_3 c6 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_7_3 c7 n3_3 c7 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_7_4 c7 n4_3 c7 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_8_5 c8 n5_3 c8 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_8_6 c8 n6_3 c8 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_9_7 c9 n7_3 c9 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_9_8 c9 n8_3 c9 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_10_9 c10 n9_3 c10 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_10_10 c10 n10_3 c10 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_11_1 c11 n1_3 c11 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_11_2 c11 n2_3 c11 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_12_3 c12 n3_3 c12 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_12_4 c12 n4_3 c12 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_13_5 c13 n5_3 c13 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_13_6 c13 n6_3 c13 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_14_7 c14 n7_3 c14 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_14_8 c14 n8_3 c14 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_15_9 c15 n9_3 c15 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_15_10 c15 n10_3 c15 vss nmos_lvt l=21n nfin={4*unit} asej={(4*unit)*891e-18} adej={(4*unit)*891e-18} psej={2*((4*unit)*27e-9+33e-9)} pdej={2*((4*unit)*27e-9+33e-9)} $ segment load, four units
Nl3_b0_1 cb0 n1_3 cb0 vss nmos_lvt l=21n nfin={floor(unit/2)} asej={(floor(unit/2))*891e-18} adej={(floor(unit/2))*891e-18} psej={2*((floor(unit/2))*27e-9+33e-9)} pdej={2*((floor(unit/2))*27e-9+33e-9)} $ one unit split over the pair, a rising node alone weighs less
Nl3_b0_2 cb0 n2_3 cb0 vss nmos_lvt l=21n nfin={unit-floor(unit/2)} asej={(unit-floor(unit/2))*891e-18} adej={(unit-floor(unit/2))*891e-18} psej={2*((unit-floor(unit/2))*27e-9+33e-9)} pdej={2*((unit-floor(unit/2))*27e-9+33e-9)} $ one unit split over the pair, a rising node alone weighs less
Nl3_b1_5 cb1 n5_3 cb1 vss nmos_lvt l=21n nfin={unit} asej={(unit)*891e-18} adej={(unit)*891e-18} psej={2*((unit)*27e-9+33e-9)} pdej={2*((unit)*27e-9+33e-9)} $ one unit each side of the pair
Nl3_b1_6 cb1 n6_3 cb1 vss nmos_lvt l=21n nfin={unit} asej={(unit)*891e-18} adej={(unit)*891e-18} psej={2*((unit)*27e-9+33e-9)} pdej={2*((unit)*27e-9+33e-9)} $ one unit each side of the pair
Nl3_b2_7 cb2 n7_3 cb2 vss nmos_lvt l=21n nfin={2*unit} asej={(2*unit)*891e-18} adej={(2*unit)*891e-18} psej={2*((2*unit)*27e-9+33e-9)} pdej={2*((2*unit)*27e-9+33e-9)} $ two units each side of the pair
Nl3_b2_8 cb2 n8_3 cb2 vss nmos_lvt l=21n nfin={2*unit} asej={(2*unit)*891e-18} adej={(2*unit)*891e-18} psej={2*((2*unit)*27e-9+33e-9)} pdej={2*((2*unit)*27e-9+33e-9)} $ two units each side of the pair

Cw_cb0 cb0 vss {cwire}
Cw_cb1 cb1 vss {cwire}
Cw_cb2 cb2 vss {cwire}
Cw_h1b h1b vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h3b h3b vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_l1b l1b vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l3b l3b vss {cwire}
Cw_l3 l3 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c4 c4 vss {cwire}
Cw_c5 c5 vss {cwire}
Cw_c6 c6 vss {cwire}
Cw_c7 c7 vss {cwire}
Cw_c8 c8 vss {cwire}
Cw_c9 c9 vss {cwire}
Cw_c10 c10 vss {cwire}
Cw_c11 c11 vss {cwire}
Cw_c12 c12 vss {cwire}
Cw_c13 c13 vss {cwire}
Cw_c14 c14 vss {cwire}
Cw_c15 c15 vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_n1_0 n1_0 vss {cwire}
Cw_n2_0 n2_0 vss {cwire}
Cw_n3_0 n3_0 vss {cwire}
Cw_n4_0 n4_0 vss {cwire}
Cw_n5_0 n5_0 vss {cwire}
Cw_n6_0 n6_0 vss {cwire}
Cw_n7_0 n7_0 vss {cwire}
Cw_n8_0 n8_0 vss {cwire}
Cw_n9_0 n9_0 vss {cwire}
Cw_n10_0 n10_0 vss {cwire}
Cw_n11_0 n11_0 vss {cwire}
Cw_n12_0 n12_0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_n1_1 n1_1 vss {cwire}
Cw_n2_1 n2_1 vss {cwire}
Cw_n3_1 n3_1 vss {cwire}
Cw_n4_1 n4_1 vss {cwire}
Cw_n5_1 n5_1 vss {cwire}
Cw_n6_1 n6_1 vss {cwire}
Cw_n7_1 n7_1 vss {cwire}
Cw_n8_1 n8_1 vss {cwire}
Cw_n9_1 n9_1 vss {cwire}
Cw_n10_1 n10_1 vss {cwire}
Cw_n11_1 n11_1 vss {cwire}
Cw_n12_1 n12_1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_n1_2 n1_2 vss {cwire}
Cw_n2_2 n2_2 vss {cwire}
Cw_n3_2 n3_2 vss {cwire}
Cw_n4_2 n4_2 vss {cwire}
Cw_n5_2 n5_2 vss {cwire}
Cw_n6_2 n6_2 vss {cwire}
Cw_n7_2 n7_2 vss {cwire}
Cw_n8_2 n8_2 vss {cwire}
Cw_n9_2 n9_2 vss {cwire}
Cw_n10_2 n10_2 vss {cwire}
Cw_n11_2 n11_2 vss {cwire}
Cw_n12_2 n12_2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_n1_3 n1_3 vss {cwire}
Cw_n2_3 n2_3 vss {cwire}
Cw_n3_3 n3_3 vss {cwire}
Cw_n4_3 n4_3 vss {cwire}
Cw_n5_3 n5_3 vss {cwire}
Cw_n6_3 n6_3 vss {cwire}
Cw_n7_3 n7_3 vss {cwire}
Cw_n8_3 n8_3 vss {cwire}
Cw_n9_3 n9_3 vss {cwire}
Cw_n10_3 n10_3 vss {cwire}
Cw_n11_3 n11_3 vss {cwire}
Cw_n12_3 n12_3 vss {cwire}
.ends
