* ----------------------------------------------------------------------------
* fixture.inc  channel, clock and enable drivers, output load
* ----------------------------------------------------------------------------
* The deck sets fclk, clk_edge and vdrv_level, provides vdd, vdrv (bench logic
* supply), inp, inn, en_src, clk_run and clk_hold, and places Xdut between
* them. ph1 is clk high, so the output is read at the falling edge of clk.

* clock: runs while clk_run is high, else held at clk_hold
* The 1 ns delay keeps the clock's breakpoints off the period start, where
* stimulus sources put theirs at whole periods. ngspice merges two
* breakpoints closer than its minimum and drops the rest of the clock's
* edge, which the sequencer's counter once took as a missed edge.
Vosc  osc 0 pulse(0 {vdrv_level} 1n {clk_edge} {clk_edge} {0.5/fclk-clk_edge} {1/fclk})
Xclk  clk_hold osc clk_run 0 0 vdrv vdrv clk sky130_fd_sc_hd__mux2_1
Cclkw clk 0 0.2p
Xen   en_src 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* output load
Clp   outp 0 2p
Cln   outn 0 2p
Cready ready 0 10f
