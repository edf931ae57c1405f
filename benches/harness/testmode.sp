* TEST MODE THROUGH THE SEQUENCER
* Included after rf.sp by the decks that have a test-mode part. With seq=1 the control pins come from the
* sequencer (rtl/dolvik_seq.sv, compiled by make into build/cosim/dolvik_seq.vvp and run by Icarus inside
* ngspice through d_cosim), through output bridges and the kit's inverters on the I branch's core supply,
* into rf.sp's 200 Ohm pin resistors; with seq=0 rf.sp's static code sources drive the pins. Icarus runs
* once in an ngspice process (a second analysis finds the simulation used), so the sequencer is in the
* circuit only for the one transient that sets seq=1.

* TESTER TIMING
* 50 MHz tester clock, rising through mid-rail at tclk/4 + k tclk; reset released and the two-cycle start
* pulse launched midway between rising edges; test mode (tm=1) and the code inputs held from the start
.param fclk=50e6 tclk={1/fclk} tckedge=1n trst={5.75*tclk} tgo={10.75*tclk}

* HOLD COUNT
* one count for all eight steps: the settling that a step needs before its reading plus the 400 ns
* window that measure/branch.py test_steps reads before the next edge. Settling to the 0.5 dB band (rows
* code_change and gm_startup, 1.30 us at most at the three corners) is not enough: with 1.7 us the step
* after G1 rises read 0.30 dB above its settled gain at slow_cold (code 10, PSEL 0 against PSEL 1), about
* 0.15 dB on that code's prediction, the average of both. The codestep bench's hold_min_us (settled
* within 0.05 dB, plus the window) is 1.68 / 2.32 / 1.60 us at tt / slow_cold / fast_hot: 1.92 us +
* 0.4 us = 116 cycles
.param tsettle=1.92u tread=0.4u hold_count={ceil((tsettle+tread)*fclk-1e-3)}

* RECORD
* from a margin after the start pulse (the sequencer's latency to step 0 is a few cycles) to 2 cycles
* before the eighth step can end, so that the record holds the eight steps and nothing after them
.csparam tm_hold_count={hold_count}
.csparam tm_rec={tgo+10*tclk}
.csparam tm_stop={tgo+8*hold_count*tclk-2*tclk}

.if (seq == 1)

* TESTER SOURCES
* the tester's pins as levels on the core supply, read by input bridges at mid-rail. The clock is a sine:
* it reaches only the logic, through its bridge, and a pulse's four breakpoints a cycle cut the time
* step there (38 s against 22 s of CPU for a 4 us record at tt, trtol 1)
vtclk tclk 0 sin({vdd/2} {vdd/2} {fclk} 0 0 -90)
vtrstn trstn 0 pwl(0 0 {trst} 0 {trst+tckedge} {vdd})
vttm ttm 0 {tm*vdd}
vtstart tstart 0 pwl(0 0 {tgo} 0 {tgo+tckedge} {vdd} {tgo+2*tclk} {vdd} {tgo+2*tclk+tckedge} 0)
vtg1 tg1 0 {code1*vdd}
vtg0 tg0 0 {code0*vdd}
* hold_count, bit 15 down to bit 0
vth15 th15 0 {vdd*(floor(hold_count/32768)-2*floor(hold_count/65536))}
vth14 th14 0 {vdd*(floor(hold_count/16384)-2*floor(hold_count/32768))}
vth13 th13 0 {vdd*(floor(hold_count/8192)-2*floor(hold_count/16384))}
vth12 th12 0 {vdd*(floor(hold_count/4096)-2*floor(hold_count/8192))}
vth11 th11 0 {vdd*(floor(hold_count/2048)-2*floor(hold_count/4096))}
vth10 th10 0 {vdd*(floor(hold_count/1024)-2*floor(hold_count/2048))}
vth9 th9 0 {vdd*(floor(hold_count/512)-2*floor(hold_count/1024))}
vth8 th8 0 {vdd*(floor(hold_count/256)-2*floor(hold_count/512))}
vth7 th7 0 {vdd*(floor(hold_count/128)-2*floor(hold_count/256))}
vth6 th6 0 {vdd*(floor(hold_count/64)-2*floor(hold_count/128))}
vth5 th5 0 {vdd*(floor(hold_count/32)-2*floor(hold_count/64))}
vth4 th4 0 {vdd*(floor(hold_count/16)-2*floor(hold_count/32))}
vth3 th3 0 {vdd*(floor(hold_count/8)-2*floor(hold_count/16))}
vth2 th2 0 {vdd*(floor(hold_count/4)-2*floor(hold_count/8))}
vth1 th1 0 {vdd*(floor(hold_count/2)-2*floor(hold_count/4))}
vth0 th0 0 {vdd*(hold_count-2*floor(hold_count/2))}

* INPUT BRIDGES
* 10 ps from a mid-rail crossing to the logic (the XSPICE default is 1 ns)
atin [tclk trstn ttm tstart th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 tg1 tg0]
+ [dclk drstn dtm dstart dh15 dh14 dh13 dh12 dh11 dh10 dh9 dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 dg1in dg0in]
+ tester_in
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SEQUENCER
* one input vector in port order (clk, rst_n, test_mode, start, hold_count[15:0], g1_in, g0_in) and one
* output vector (g1, g0, park, psel, busy, step[2:0]), vectors most significant bit first; the four pin
* outputs are taken inverted, since each passes one kit inverter on its way to its pin; 100 ps from a
* clock edge to an output (the XSPICE default is 1 ns)
aseq [dclk drstn dtm dstart dh15 dh14 dh13 dh12 dh11 dh10 dh9 dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 dg1in dg0in]
+ [~dg1n ~dg0n ~dparkn ~dpseln dbusy dstep2 dstep1 dstep0] dolvik_seq
.model dolvik_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dolvik_seq.vvp"] delay=100p

* OUTPUT BRIDGES
* the logic's output stage into each inverter's gate: 100 ps edges (the XSPICE default is 1 ns)
aout [dg1n dg0n dparkn dpseln dbusy] [g1n g0n parkn pseln tbusy] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* PIN DRIVERS
* the kit's smallest inverter (1.12 um PMOS, 0.74 um NMOS) on the core supply drives each pin of both
* branches through its 200 Ohm; its edges are not resolved by the 4 ns steps, and a step lasts 2.32 us
xdg1 g1b g1n vddi 0 sg13g2_inv_1
xdg0 g0b g0n vddi 0 sg13g2_inv_1
xdpark parkb parkn vddi 0 sg13g2_inv_1
xdpsel pselb pseln vddi 0 sg13g2_inv_1
.endif
