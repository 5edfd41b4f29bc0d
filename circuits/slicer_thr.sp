.subckt slicer_thr thr0 thr1 thr2 thr3 thr4 thr5 thr6 vref auxp auxn vdd vss

* the step is 2*vref*g/G for a leg of conductance g on a node of total G,
* 2.5 mV per code with vref at 0.65 V

* binary legs, sign bit steered the other way
Nna0 x0 thr0 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Npa0 x0 thr0 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Nnb0 y0 x0 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Npb0 y0 x0 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Rp0 auxp x0 {25.6meg*rfactor}
Rn0 auxn y0 {25.6meg*rfactor}

Nna1 x1 thr1 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Npa1 x1 thr1 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Nnb1 y1 x1 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Npb1 y1 x1 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Rp1 auxp x1 {12.8meg*rfactor}
Rn1 auxn y1 {12.8meg*rfactor}

Nna2 x2 thr2 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Npa2 x2 thr2 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Nnb2 y2 x2 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Npb2 y2 x2 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Rp2 auxp x2 {6.4meg*rfactor}
Rn2 auxn y2 {6.4meg*rfactor}

Nna3 x3 thr3 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Npa3 x3 thr3 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Nnb3 y3 x3 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Npb3 y3 x3 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Rp3 auxp x3 {3.2meg*rfactor}
Rn3 auxn y3 {3.2meg*rfactor}

Nna4 x4 thr4 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Npa4 x4 thr4 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Nnb4 y4 x4 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Npb4 y4 x4 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Rp4 auxp x4 {1.6meg*rfactor}
Rn4 auxn y4 {1.6meg*rfactor}

Nna5 x5 thr5 vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ on-resistance under 0.6 percent of its leg
Npa5 x5 thr5 vref vref pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ on-resistance under 0.6 percent of its leg
Nnb5 y5 x5 vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ matches the first switch
Npb5 y5 x5 vref vref pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ matches the first switch
Rp5 auxp x5 {800k*rfactor}
Rn5 auxn y5 {800k*rfactor}

Nna6 x6 thr6 vss vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ on-resistance under 0.6 percent of its leg
Npa6 x6 thr6 vref vref pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ on-resistance under 0.6 percent of its leg
Nnb6 y6 x6 vss vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ matches the first switch
Npb6 y6 x6 vref vref pmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=2.82e-07 pdej=2.82e-07 $ matches the first switch
Rp6 auxp y6 {400k*rfactor}
Rn6 auxn x6 {400k*rfactor}

* unit leg that puts code 0 at 0 mV
Rdp auxp vref {25.6meg*rfactor}
Rdn auxn vss {25.6meg*rfactor}

* common mode at vdd - 0.16 V, as the input's, because a common-mode step
* between the two pairs changes the threshold gain by about 0.45 %/mV
Rcp auxp vdd {83.64k*rfactor}
Rcn auxn vdd {83.64k*rfactor}
Rlp auxp vss {2.801meg*rfactor}
Rln auxn vss {2.801meg*rfactor}

* kickback filter
Cfp auxp vss {100f*cfactor}
Cfn auxn vss {100f*cfactor}

Cw_x0 x0 vss {cwire}
Cw_y0 y0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_y4 y4 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_y5 y5 vss {cwire}
Cw_x6 x6 vss {cwire}
Cw_y6 y6 vss {cwire}
.ends
