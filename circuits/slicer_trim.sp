.subckt slicer_trim trim0 trim1 trim2 trim3 trim4 trim5 vref auxp auxn vdd vss

* binary legs, sign bit steered the other way
Nna0 x0 trim0 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Npa0 x0 trim0 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Nnb0 y0 x0 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Npb0 y0 x0 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Rp0 auxp x0 {21.333meg*rfactor}
Rn0 auxn y0 {21.333meg*rfactor}

Nna1 x1 trim1 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Npa1 x1 trim1 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Nnb1 y1 x1 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Npb1 y1 x1 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Rp1 auxp x1 {10.667meg*rfactor}
Rn1 auxn y1 {10.667meg*rfactor}

Nna2 x2 trim2 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Npa2 x2 trim2 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Nnb2 y2 x2 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Npb2 y2 x2 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Rp2 auxp x2 {5.333meg*rfactor}
Rn2 auxn y2 {5.333meg*rfactor}

Nna3 x3 trim3 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Npa3 x3 trim3 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Nnb3 y3 x3 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Npb3 y3 x3 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Rp3 auxp x3 {2.667meg*rfactor}
Rn3 auxn y3 {2.667meg*rfactor}

Nna4 x4 trim4 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Npa4 x4 trim4 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ on-resistance under 0.6 percent of its leg
Nnb4 y4 x4 vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Npb4 y4 x4 vref vref pmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=1.2e-07 pdej=1.2e-07 $ matches the first switch
Rp4 auxp x4 {1.333meg*rfactor}
Rn4 auxn y4 {1.333meg*rfactor}

Nna5 x5 trim5 vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ on-resistance under 0.6 percent of its leg
Npa5 x5 trim5 vref vref pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ on-resistance under 0.6 percent of its leg
Nnb5 y5 x5 vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ matches the first switch
Npb5 y5 x5 vref vref pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=1.74e-07 pdej=1.74e-07 $ matches the first switch
Rp5 auxp y5 {666.7k*rfactor}
Rn5 auxn x5 {666.7k*rfactor}

* unit leg that puts code 0 at 0 mV
Rdp auxp vref {21.333meg*rfactor}
Rdn auxn vss {21.333meg*rfactor}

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
.ends
