rx clock path delay from the clock pads to one slicer clock over the delay codes
.include header.spice
.include ../../circuits/inv.sp
.include ../../circuits/nand2.sp
.include ../../circuits/nor2.sp
.include ../../circuits/aoi21.sp
.include ../../circuits/dff.sp
.include ../../circuits/dffr.sp
.include ../../circuits/rx_term.sp
.include ../../circuits/clk_buf.sp
.include ../../circuits/clk_div.sp
.include ../../circuits/clk_cmos.sp
.include ../../circuits/dly_line.sp
.include ../../circuits/clk_phbuf.sp
.include ../../circuits/assembly/rx_clock.sp
.include ../../circuits/assembly/rx_lane_clock.sp
.include ../../circuits/assembly/rx_lane_load.sp

* each code is held for one window, counting up from start after the warm-up
.param warmup=3n window=560p start=0 codes=128
.csparam warmup={warmup}
.csparam window={window}
.csparam codes={codes}
.csparam supply={vdd}
.csparam rfactor={rfactor}
.param padcm={vdd-0.08} padswing=0.12

* clock input gates of a strongarm slicer
.subckt slicer_clock_load clk vdd vss
Ntail vss clk vss vss nmos_lvt l=21n nfin=16 $ slicer tail device
Npre1 vdd clk vdd vdd pmos_lvt l=21n nfin=4 $ two precharge devices of the slicer
Npre2 vdd clk vdd vdd pmos_lvt l=21n nfin=4 $ two precharge devices of the slicer
.ends

* local clock inverters of a flip-flop
.subckt flop_clock_load clk vdd vss
Xa clk clkb vdd vss inv nf=2
Xb clkb clki vdd vss inv nf=2
.ends

* supplies, shared path and lane apart
Vdd vdd 0 {vdd}
Vclk vdd_clk 0 {vdd}
Vlane vdd_lane 0 {vdd}

* shared path enabled after the operating point, as on a wake
Ven rx_clk_en 0 pwl(0 0 50p 0 60p {vdd})

* forwarded clock into the pads, 12.5 GHz with 10 ps edges
* a 50 ohm source against 50 ohm to vdd halves both swing and offset
Vsp srcp 0 pulse({2*padcm-vdd-padswing/2} {2*padcm-vdd+padswing/2} 0 10p 10p 30p 80p)
Vsn srcn 0 pulse({2*padcm-vdd+padswing/2} {2*padcm-vdd-padswing/2} 0 10p 10p 30p 80p)
Rsp srcp clkp 50
Rsn srcn clkn 50

* code, counted up one step per window
.param r0={start-2*floor(start/2)}
.param r1={start-4*floor(start/4)}
.param r2={start-8*floor(start/8)}
.param r3={start-16*floor(start/16)}
.param r4={start-32*floor(start/32)}
.param r5={start-64*floor(start/64)}
.param r6={start-128*floor(start/128)}
Vc0 c0 0 pulse({r0>=1 ? vdd : 0} {r0>=1 ? 0 : vdd} {warmup+window*(r0>=1 ? 2-r0 : 1-r0)-5p} 10p 10p {1*window-10p} {2*window})
Vc1 c1 0 pulse({r1>=2 ? vdd : 0} {r1>=2 ? 0 : vdd} {warmup+window*(r1>=2 ? 4-r1 : 2-r1)-5p} 10p 10p {2*window-10p} {4*window})
Vc2 c2 0 pulse({r2>=4 ? vdd : 0} {r2>=4 ? 0 : vdd} {warmup+window*(r2>=4 ? 8-r2 : 4-r2)-5p} 10p 10p {4*window-10p} {8*window})
Vc3 c3 0 pulse({r3>=8 ? vdd : 0} {r3>=8 ? 0 : vdd} {warmup+window*(r3>=8 ? 16-r3 : 8-r3)-5p} 10p 10p {8*window-10p} {16*window})
Vc4 c4 0 pulse({r4>=16 ? vdd : 0} {r4>=16 ? 0 : vdd} {warmup+window*(r4>=16 ? 32-r4 : 16-r4)-5p} 10p 10p {16*window-10p} {32*window})
Vc5 c5 0 pulse({r5>=32 ? vdd : 0} {r5>=32 ? 0 : vdd} {warmup+window*(r5>=32 ? 64-r5 : 32-r5)-5p} 10p 10p {32*window-10p} {64*window})
Vc6 c6 0 pulse({r6>=64 ? vdd : 0} {r6>=64 ? 0 : vdd} {warmup+window*(r6>=64 ? 128-r6 : 64-r6)-5p} 10p 10p {64*window-10p} {128*window})
Rc0 c0 dly0 50
Rc1 c1 dly1 50
Rc2 c2 dly2 50
Rc3 c3 dly3 50
Rc4 c4 dly4 50
Rc5 c5 dly5 50
Rc6 c6 dly6 50

* shared path and spine
Xrx clkp clkn rx_clk_en ph0 ph1 ph2 ph3 wclk_rx vdd_clk 0 rx_clock
Xspine1 ph0 ph1 ph2 ph3 vdd 0 rx_lane_load
Xspine2 ph0 ph1 ph2 ph3 vdd 0 rx_lane_load
Xspine3 ph0 ph1 ph2 ph3 vdd 0 rx_lane_load
Xspine4 ph0 ph1 ph2 ph3 vdd 0 rx_lane_load
Xspine5 ph0 ph1 ph2 ph3 vdd 0 rx_lane_load
Xspine6 ph0 ph1 ph2 ph3 vdd 0 rx_lane_load
Xspine7 ph0 ph1 ph2 ph3 vdd 0 rx_lane_load
Xword wclk_rx vdd 0 flop_clock_load

* the lane under test
Xlane ph0 ph1 ph2 ph3 dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd sclk0 sclk1 sclk2 sclk3 ring_clk vdd_lane 0 rx_lane_clock

* three slicers and two retiming flops on each slicer clock
Xs0a sclk0 vdd 0 slicer_clock_load
Xs0b sclk0 vdd 0 slicer_clock_load
Xs0c sclk0 vdd 0 slicer_clock_load
Xs1a sclk1 vdd 0 slicer_clock_load
Xs1b sclk1 vdd 0 slicer_clock_load
Xs1c sclk1 vdd 0 slicer_clock_load
Xs2a sclk2 vdd 0 slicer_clock_load
Xs2b sclk2 vdd 0 slicer_clock_load
Xs2c sclk2 vdd 0 slicer_clock_load
Xs3a sclk3 vdd 0 slicer_clock_load
Xs3b sclk3 vdd 0 slicer_clock_load
Xs3c sclk3 vdd 0 slicer_clock_load
Xf0a sclk0 vdd 0 flop_clock_load
Xf0b sclk0 vdd 0 flop_clock_load
Xf1a sclk1 vdd 0 flop_clock_load
Xf1b sclk1 vdd 0 flop_clock_load
Xf2a sclk2 vdd 0 flop_clock_load
Xf2b sclk2 vdd 0 flop_clock_load
Xf3a sclk3 vdd 0 flop_clock_load
Xf3b sclk3 vdd 0 flop_clock_load

* eight slot flops on the ring clock
Xr0 ring_clk vdd 0 flop_clock_load
Xr1 ring_clk vdd 0 flop_clock_load
Xr2 ring_clk vdd 0 flop_clock_load
Xr3 ring_clk vdd 0 flop_clock_load
Xr4 ring_clk vdd 0 flop_clock_load
Xr5 ring_clk vdd 0 flop_clock_load
Xr6 ring_clk vdd 0 flop_clock_load
Xr7 ring_clk vdd 0 flop_clock_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let tstop = warmup + codes*window
tran 0.5p $&tstop 0 1p
let pad = v(clkp) - v(clkn)
let buf = v(xrx.cp) - v(xrx.cn)
let div = v(xrx.i) - v(xrx.ib)
let iclk = -i(Vclk)
let ilane = -i(Vlane)
wrdata delay_waves.txt pad buf div v(ph0) v(ph1) v(ph2) v(ph3) v(xlane.xdly.n1_0) v(xlane.xdly.n3_0) v(xlane.xdly.n5_0) v(xlane.xdly.n7_0) v(xlane.xdly.n9_0) v(sclk0) v(sclk1) v(sclk2) v(sclk3) v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(dly5) v(dly6) v(clkp) v(clkn) iclk ilane
echo "supply_v = $&supply"
echo "rfactor = $&rfactor"
.endc
.end
