* ----------------------------------------------------------------------------
* fixture.inc  channel, clock and enable drivers, output load
* ----------------------------------------------------------------------------
* The deck sets fclk, clk_edge and vdrv_level and provides vdd, vdrv (bench logic
* supply), inp, inn, en_src, clk_run and clk_hold. ph1 is clk high, so the
* output is read at the falling edge of clk.

* clock: runs while clk_run is high, else held at clk_hold
Vosc  osc 0 pulse(0 {vdrv_level} 0 {clk_edge} {clk_edge} {0.5/fclk-clk_edge} {1/fclk})
Xclk  clk_hold osc clk_run 0 0 vdrv vdrv clk sky130_fd_sc_hd__mux2_1
Cclkw clk 0 0.2p
Xen   en_src 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* time-step guide
* The kit's cell netlists carry no junction or wiring capacitance, so the
* truncation-error control does not see the flops switch, and a step that
* spans a clock edge can leave a flop in the wrong state. This source, on no
* node of the channel, puts a breakpoint every 1/16 of the edge and 3 ns
* after it, on both edges, which keeps the steps short while the cells switch.
.param guide_step={(clk_edge+3n)/16}
Vguide guide 0 pwl(0 0 {1*guide_step} 1m {2*guide_step} 0 {3*guide_step} 1m
+ {4*guide_step} 0 {5*guide_step} 1m {6*guide_step} 0 {7*guide_step} 1m
+ {8*guide_step} 0 {9*guide_step} 1m {10*guide_step} 0 {11*guide_step} 1m
+ {12*guide_step} 0 {13*guide_step} 1m {14*guide_step} 0 {15*guide_step} 1m
+ {16*guide_step} 0 {0.5/fclk+1*guide_step} 1m {0.5/fclk+2*guide_step} 0
+ {0.5/fclk+3*guide_step} 1m {0.5/fclk+4*guide_step} 0 {0.5/fclk+5*guide_step} 1m
+ {0.5/fclk+6*guide_step} 0 {0.5/fclk+7*guide_step} 1m {0.5/fclk+8*guide_step} 0
+ {0.5/fclk+9*guide_step} 1m {0.5/fclk+10*guide_step} 0 {0.5/fclk+11*guide_step} 1m
+ {0.5/fclk+12*guide_step} 0 {0.5/fclk+13*guide_step} 1m {0.5/fclk+14*guide_step} 0
+ {0.5/fclk+15*guide_step} 1m {0.5/fclk+16*guide_step} 0 {1/fclk} 0) r=0
Rguide guide 0 1k

* device under test and its load
Xdut  vdd 0 inp inn outp outn clk en ready channel
Clp   outp 0 2p
Cln   outn 0 2p
Cready ready 0 10f
