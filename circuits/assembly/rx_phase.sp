.subckt rx_phase inp inn sclk thr_0_0 thr_0_1 thr_0_2 thr_0_3 thr_0_4 thr_0_5 thr_0_6 trim_0_0
+ trim_0_1 trim_0_2 trim_0_3 trim_0_4 trim_0_5 thr_1_0 thr_1_1 thr_1_2 thr_1_3 thr_1_4 thr_1_5
+ thr_1_6 trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5 thr_2_0 thr_2_1 thr_2_2 thr_2_3
+ thr_2_4 thr_2_5 thr_2_6 trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 vref_rx msb lsb vdd
+ vss

* t0
Xslc0 inp inn auxp0 auxn0 sclk t0 t0b vdd vss slicer
Xthr0 thr_0_0 thr_0_1 thr_0_2 thr_0_3 thr_0_4 thr_0_5 thr_0_6 vref_rx auxp0 auxn0 vdd vss slicer_thr
Xtrim0 trim_0_0 trim_0_1 trim_0_2 trim_0_3 trim_0_4 trim_0_5 vref_rx auxp0 auxn0 vdd vss slicer_trim

* t1
Xslc1 inp inn auxp1 auxn1 sclk t1 t1b vdd vss slicer
Xthr1 thr_1_0 thr_1_1 thr_1_2 thr_1_3 thr_1_4 thr_1_5 thr_1_6 vref_rx auxp1 auxn1 vdd vss slicer_thr
Xtrim1 trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5 vref_rx auxp1 auxn1 vdd vss slicer_trim

* t2
Xslc2 inp inn auxp2 auxn2 sclk t2 t2b vdd vss slicer
Xthr2 thr_2_0 thr_2_1 thr_2_2 thr_2_3 thr_2_4 thr_2_5 thr_2_6 vref_rx auxp2 auxn2 vdd vss slicer_thr
Xtrim2 trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 vref_rx auxp2 auxn2 vdd vss slicer_trim

Xdec t0 t0b t1b t2 t2b msb lsb vdd vss rx_decode

Cw_auxp0 auxp0 vss {cwire}
Cw_auxn0 auxn0 vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_t0b t0b vss {cwire}
Cw_auxp1 auxp1 vss {cwire}
Cw_auxn1 auxn1 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t1b t1b vss {cwire}
Cw_auxp2 auxp2 vss {cwire}
Cw_auxn2 auxn2 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t2b t2b vss {cwire}
.ends
