sequencer wake-up timing of the synthesised netlist
* ----------------------------------------------------------------------------
* sequencer.sp  wake-up timing of the synthesised sequencer
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/sequencer.spice

.param vdd    = 1.8
.param tclk   = {1/60k}
.param tedge  = 2n
.param ten    = {3*tclk + 5u}
.param tbias  = {ten + 3u}
.param toff   = {ten + 9.5*tclk}
.temp 27

* ============================================================================
* Supplies and stimulus
* ============================================================================
Vdd    vdd    0    {vdd}
Vss    vss    0    0

* Sources of 1 kOhm stand in for the CMOS drivers of the channel
Vclk   clk_s  0    pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Ven    en_s   0    pwl(0 0 {ten} 0 {ten + tedge} {vdd} {toff} {vdd} {toff + tedge} 0)
Vbias  bias_s 0    pwl(0 0 {tbias} 0 {tbias + tedge} {vdd})
Rclk   clk_s  clk     1k
Ren    en_s   en      1k
Rbias  bias_s bias_ok 1k

* ============================================================================
* Sequencer and loads
* ============================================================================
Xseq   vdd vss clk en bias_ok gclk int_rst int_rst_b cmfb_preset cmfb_preset_b
+      cmfb_hold cmfb_hold_b bias_en ready sequencer

* switch gates of the channel, about 200 fF a line
Cgclk      gclk          0  200f
Cint       int_rst       0  200f
Cintb      int_rst_b     0  200f
Cpreset    cmfb_preset   0  200f
Cpresetb   cmfb_preset_b 0  200f
Chold      cmfb_hold     0  200f
Choldb     cmfb_hold_b   0  200f
* bias and reference enables, an inverter and the ready pin
Cbias_en   bias_en       0  20f
Cready     ready         0  20f

.save v(clk) v(en) v(gclk) v(int_rst) v(int_rst_b) v(cmfb_preset) v(cmfb_preset_b)
+     v(cmfb_hold) v(cmfb_hold_b) v(bias_en) v(ready)

.control
set num_threads=1
tran 50n 225u

* Transition times
* Cycles count from the last clock rising edge before en, its third
meas tran t_ref           when v(clk)=0.9           rise=3
meas tran t_en            when v(en)=0.9            rise=1
meas tran t_off           when v(en)=0.9            fall=1
meas tran t_gclk_on       when v(gclk)=0.9          rise=1
meas tran t_preset_on     when v(cmfb_preset)=0.9   rise=1
meas tran t_preset_off    when v(cmfb_preset)=0.9   fall=1
meas tran t_presetb_off   when v(cmfb_preset_b)=0.9 fall=1
meas tran t_hold_off      when v(cmfb_hold)=0.9     fall=1
meas tran t_holdb_on      when v(cmfb_hold_b)=0.9   rise=1
meas tran t_int_off       when v(int_rst)=0.9       fall=1
meas tran t_intb_on       when v(int_rst_b)=0.9     rise=1
meas tran t_ready_on      when v(ready)=0.9         rise=1
meas tran t_bias_en_on    when v(bias_en)=0.9       rise=1
meas tran t_int_on        when v(int_rst)=0.9       rise=1
meas tran t_hold_on       when v(cmfb_hold)=0.9     rise=1
meas tran t_ready_off     when v(ready)=0.9         fall=1

* Cycles after enable, and power-down delays
let period              = 1/60e3
let gclk_on_cycles      = (t_gclk_on      - t_ref) / period
let preset_on_cycles    = (t_preset_on    - t_ref) / period
let preset_off_cycles   = (t_preset_off   - t_ref) / period
let preset_b_off_cycles = (t_presetb_off  - t_ref) / period
let hold_off_cycles     = (t_hold_off     - t_ref) / period
let hold_b_on_cycles    = (t_holdb_on     - t_ref) / period
let int_rst_off_cycles  = (t_int_off      - t_ref) / period
let int_rst_b_on_cycles = (t_intb_on      - t_ref) / period
let ready_on_cycles     = (t_ready_on     - t_ref) / period
let bias_en_on_ns       = (t_bias_en_on  - t_en) * 1e9
let int_rst_assert_ns   = (t_int_on      - t_off) * 1e9
let hold_assert_ns      = (t_hold_on     - t_off) * 1e9
let ready_drop_ns       = (t_ready_off   - t_off) * 1e9
print gclk_on_cycles preset_on_cycles preset_off_cycles preset_b_off_cycles
print hold_off_cycles hold_b_on_cycles int_rst_off_cycles int_rst_b_on_cycles
print ready_on_cycles bias_en_on_ns int_rst_assert_ns hold_assert_ns ready_drop_ns
.endc
.end
