picket-therm whole-circuit conversion
* ---------------------------------------------------------------------------
* convert.sp   analog top and counter through one conversion
* ---------------------------------------------------------------------------

.param vdd=1.8

.include cells.inc

* Looser steps send time backwards in the Icarus shim when a step is
* rejected at the window's edges (design note 4.24), so reltol stays 1e-3.
.option method=trap reltol=1e-3 klu

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* vdd feeds picket_analog alone, so its current is the analog power.

vdd   vdd   0  {vdd}
vdig  vdig  0  {vdd}

* ---------------------------------------------------------------------------
* Clock and enable
* ---------------------------------------------------------------------------

* 10 MHz with 1 ns edges through 50 Ohm
vclk  clk_src  0       pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk  clk_src  clk_in  50
xclk  clk_in   0 0 vdig vdig  clk  sky130_fd_sc_hd__buf_2

* en low for two clock cycles
ven   en_src   0       pwl(0 0 200n 0 201n {vdd})
ren   en_src   en_in   50
xen   en_in    0 0 vdig vdig  en   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Analog top
* ---------------------------------------------------------------------------
* With quick at 0 the deck runs the product's sequence: en enables the
* analog top and the counter together, and the counter settles for 512 clock
* cycles before the window opens, about 93 us in all. That takes about 40
* minutes at tt on one core, past the 30-minute time-out of a sign-off run,
* so the sign-off runs quick at 1: the analog top is enabled from the
* operating point, which the start-up bench covers apart, and the counter copy
* that settles for 16 cycles is used, about 48 us in all. make
* convert-transistors runs the product's sequence at tt with quick at 0.

.param quick=1
vquick  quick  0  {quick * vdd}
xen_a   en quick  0 0 vdig vdig  en_a  sky130_fd_sc_hd__or2_1

xdut  vdd 0 en_a fout_t fout_r ptat ptat ctat ctat  picket_analog

* An enabled ring's operating point is a balanced state, so each ring output
* is held low there and released at time zero. At tt, en then resets the
* rings before they start.
.ic v(xdut.ring_t)=0 v(xdut.ring_r)=0

xbuf_t  fout_t  0 0 vdig vdig  fout_t_dig  sky130_fd_sc_hd__buf_2
xbuf_r  fout_r  0 0 vdig vdig  fout_r_dig  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Counter
* ---------------------------------------------------------------------------
* The image is built with WINDOW_LOG2 = 7. It brings out the window gate for
* the power measurement, and tail, which rises once both rings have run 18
* periods after done. trim is held at 0.

.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd})
.model counter   d_cosim(simulation="ivlng"
+                        sim_args=["$ROOT/build/rtl/picket_counter_w7.vvp"])

abridge_in  [clk en fout_t_dig fout_r_dig quick 0]  [d_clk d_en d_fout_t d_fout_r d_quick d_zero]  to_logic

acounter  [d_clk d_en d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_fout_t d_fout_r d_quick]
+         [d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+          d_code3 d_code2 d_code1 d_code0 d_done d_window d_tail]
+         counter

abridge_out  [d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+             d_code3 d_code2 d_code1 d_code0 d_done d_window d_tail]
+            [code11 code10 code9 code8 code7 code6 code5 code4
+             code3 code2 code1 code0 done window tail]
+            to_analog

* ---------------------------------------------------------------------------
* Output loads
* ---------------------------------------------------------------------------

xload11  code11  0 0 vdig vdig  load11  sky130_fd_sc_hd__buf_1
xload10  code10  0 0 vdig vdig  load10  sky130_fd_sc_hd__buf_1
xload9   code9   0 0 vdig vdig  load9   sky130_fd_sc_hd__buf_1
xload8   code8   0 0 vdig vdig  load8   sky130_fd_sc_hd__buf_1
xload7   code7   0 0 vdig vdig  load7   sky130_fd_sc_hd__buf_1
xload6   code6   0 0 vdig vdig  load6   sky130_fd_sc_hd__buf_1
xload5   code5   0 0 vdig vdig  load5   sky130_fd_sc_hd__buf_1
xload4   code4   0 0 vdig vdig  load4   sky130_fd_sc_hd__buf_1
xload3   code3   0 0 vdig vdig  load3   sky130_fd_sc_hd__buf_1
xload2   code2   0 0 vdig vdig  load2   sky130_fd_sc_hd__buf_1
xload1   code1   0 0 vdig vdig  load1   sky130_fd_sc_hd__buf_1
xload0   code0   0 0 vdig vdig  load0   sky130_fd_sc_hd__buf_1
xload_d  done    0 0 vdig vdig  load_d  sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
set num_threads=1

* xtrtol stays at its default, which cuts trtol to 1 for the XSPICE devices.
* With xtrtol=7 a step rejected at the window's opening sent time backwards
* in the Icarus shim, which voids the run.

save v(xdut.ring_t) v(xdut.ring_r) v(window) v(done)
+    v(code11) v(code10) v(code9) v(code8) v(code7) v(code6)
+    v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd) i(vdd) v(tail)

* The run ends on tail. 150 us is only a bound: the typical sequence ends
* near 93 us, and the corner runs near 48 us.
stop when v(tail) > 0.9
tran 2n 150u 0 2n
wrdata convert.txt v(xdut.ring_t) v(xdut.ring_r) v(window) v(done)
+    v(code11) v(code10) v(code9) v(code8) v(code7) v(code6)
+    v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd) i(vdd)
.endc

.end
