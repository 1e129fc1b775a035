power: supply current enabled and powered down with the clock held
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/section.spice
.include ../spice/channel.spice
.include fixture.inc
.include guide.inc

Xdut  vdd 0 inp inn outp outn clk en ready channel
* the clock runs until 0.305 ms; the guide covers that and one period more
Xguide guide start=0 periods=20

* ============================================================================
* Stimulus
* ============================================================================
* Enabled until 0.3 ms, then powered down with the clock held high until
* 0.65 ms and held low after. Each current is averaged over the last 0.1 ms
* of its state, from the channel's own supply.
.param vdd=1.8 fclk=60k clk_edge=2n vdrv_level={vdd}
Vdd   vdd  0 {vdd}
Vdrv  vdrv 0 {vdd}
Ven   en_src   0 pwl(0 0 20u 0 22u {vdd} 0.3m {vdd} 0.302m 0)
Vrun  clk_run  0 pwl(0 {vdd} 0.305m {vdd} 0.307m 0)
Vhold clk_hold 0 pwl(0 {vdd} 0.65m {vdd} 0.652m 0)

Vcm   cm   0 {vdd/2}
Rsp   cm   inp 1k
Rsn   cm   inn 1k

.control
set num_threads=1
save i(vdd) v(en) v(xdut.int_rst) v(clk) v(ready) v(xdut.gclk)
tran 20n 1.0m 0 500n
meas tran ion  avg i(vdd) from=0.2m to=0.3m
meas tran ioffh avg i(vdd) from=0.55m to=0.65m
meas tran ioffl avg i(vdd) from=0.9m to=1.0m
let idd_on_ua = -ion*1e6
let idd_off_ua_high = -ioffh*1e6
let idd_off_ua_low = -ioffl*1e6
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua_high"
echo "idd_off_ua = $&idd_off_ua_low"
wrdata power.txt v(en) v(xdut.int_rst) v(clk) v(ready) v(xdut.gclk)
.endc
.end
