* ----------------------------------------------------------------------------
* guide.inc  time-step guide at the clock edges
* ----------------------------------------------------------------------------
* The kit's cell netlists carry no junction capacitance and only estimated
* wiring, so the truncation-error control does not see the flops switch, and
* a step that spans a clock edge can leave a flop in the wrong state. The
* subcircuit below, on no node of the channel, puts a breakpoint every 1/16
* of the edge and 3 ns after it, on both edges, which keeps the steps short
* while the cells switch. Each pulse source gives four breakpoints a period
* (two after each edge), and eight of them with staggered delays give the
* sixteen. A deck places one guide for each stretch in which the clock runs,
* from the period that starts at 'start' for 'periods' periods, so that no
* breakpoint is spent while the clock is held.
*
* The same cells have so little capacitance that the trapezoidal rule rings
* on their nodes after a fast edge, from step to step. On the reset line of
* the flops, after the fast edge of bias_ok, that ringing left flops of the
* sequencer in the wrong state at the release of the reset, with no clock
* edge near. xmu below 0.5 (0.5 is the pure trapezoidal rule and 0 backward
* Euler) damps it: 0.4 still let state_3 drop for one step in wake case 1
* at tt, 0.3 and 0.25 did not (Design Notes section 15).
*
* xmu only moved that fault from flop to flop. Its cause is that the
* truncation-error test on a charge adds chgtol (1e-14 C by default), more
* than the whole charge of a cell's node, so the step control cannot see a
* flop switch; 1e-16 C lets it see them (Design Notes section 17).
.options xmu=0.25 chgtol=1e-16

.subckt guide start=0 periods=1e6
.param gs={(clk_edge+3n)/16}
.param pw={0.5/fclk-gs}
V0 n1 0  pulse(0 1m {start+1*gs}  {gs} {gs} {pw} {1/fclk} {periods})
V1 n2 n1 pulse(0 1m {start+3*gs}  {gs} {gs} {pw} {1/fclk} {periods})
V2 n3 n2 pulse(0 1m {start+5*gs}  {gs} {gs} {pw} {1/fclk} {periods})
V3 n4 n3 pulse(0 1m {start+7*gs}  {gs} {gs} {pw} {1/fclk} {periods})
V4 n5 n4 pulse(0 1m {start+9*gs}  {gs} {gs} {pw} {1/fclk} {periods})
V5 n6 n5 pulse(0 1m {start+11*gs} {gs} {gs} {pw} {1/fclk} {periods})
V6 n7 n6 pulse(0 1m {start+13*gs} {gs} {gs} {pw} {1/fclk} {periods})
V7 n8 n7 pulse(0 1m {start+15*gs} {gs} {gs} {pw} {1/fclk} {periods})
R  n8 0  1k
.ends guide
