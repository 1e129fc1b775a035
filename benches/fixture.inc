* ----------------------------------------------------------------------------
* fixture.inc  channel, clock and enable drivers, output load
* ----------------------------------------------------------------------------
* The deck sets fclk and vdrv_level and provides vdd, vdrv (bench logic
* supply), inp, inn, en_src, clk_run and clk_hold. ph1 is clk high, so the
* output is read at the falling edge of clk.

* clock: runs while clk_run is high, else held at clk_hold
Vosc  osc 0 pulse(0 {vdrv_level} 0 2n 2n {0.5/fclk-2n} {1/fclk})
Xclk  clk_hold osc clk_run 0 0 vdrv vdrv clk sky130_fd_sc_hd__mux2_1
Cclkw clk 0 0.2p
Xen   en_src 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* device under test and its load
Xdut  vdd 0 inp inn outp outn clk en ready channel
Clp   outp 0 2p
Cln   outn 0 2p
Cready ready 0 10f
