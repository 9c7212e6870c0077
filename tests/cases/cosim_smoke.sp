cosim smoke test: bank_cosim running program 1 (COPY) in d_cosim
* Run from the repository root, because ivlng opens the sim_args file relative to
* the working directory of ngspice and not to this deck. Build the model first:
*   iverilog -g2012 -o build/cosim/bank_cosim.vvp rtl/bank_cosim.sv rtl/bench_program.sv rtl/ctrl_phase.sv

* Stimulus
vclk clk 0 pulse(0 1.8 0 0.3n 0.3n 12.2n 25n)
vrst rst_n 0 pwl(0 0 1.0125u 0 1.0128u 1.8)
vprog0 prog0 0 dc 1.8
vprog1 prog1 0 dc 0
vprog2 prog2 0 dc 0

* Input bridges
* XSPICE bridges default to 1 ns delays, so every delay in the chain is set to 1 ps
* to keep the analog edges close to the clock edges.
aprog [prog2 prog1 prog0 rst_n clk] [d_prog2 d_prog1 d_prog0 d_rst_n d_clk] adc_in
.model adc_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* Sequencer
* d_cosim maps the first pin of a vector to its most significant bit, so both
* vectors are listed from bit 4 and bit 23 down to bit 0.
abank [d_prog2 d_prog1 d_prog0 d_rst_n d_clk]
+ [d_ron d_frame d_rd d_ld d_sr3 d_sr2 d_sr1 d_sr0 d_sf3 d_sf2 d_sf1 d_sf0
+  d_sc3 d_sc2 d_sc1 d_sc0 d_b3 d_b2 d_b1 d_b0 d_en3 d_en2 d_en1 d_en0] cosim
.model cosim d_cosim simulation="ivlng" sim_args=["build/cosim/bank_cosim.vvp"] delay=1p

* Output bridges
aout [d_ron d_frame d_rd d_ld d_sr3 d_sr2 d_sr1 d_sr0 d_sf3 d_sf2 d_sf1 d_sf0
+     d_sc3 d_sc2 d_sc1 d_sc0 d_b3 d_b2 d_b1 d_b0 d_en3 d_en2 d_en1 d_en0]
+    [ron frame rd ld sr3 sr2 sr1 sr0 sf3 sf2 sf1 sf0
+     sc3 sc2 sc1 sc0 b3 b2 b1 b0 en3 en2 en1 en0] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.3n t_fall=0.3n)

* The adc_bridge sees a threshold crossing only at a time point, so the 20 ps step
* limit keeps the digital clock edges within 20 ps of the analog ones.
.tran 0.1n 4.6u 0 20p

.control
run
meas tran t_rd when v(rd)=0.9 rise=1
meas tran t_en0 when v(en0)=0.9 rise=1
meas tran t_sc0 when v(sc0)=0.9 rise=1
meas tran t_frame when v(frame)=0.9 rise=1
* Program 1 reads the input cell in slot 0 and issues LOAD r0 in slot 2
let t0 = t_rd
print t_rd t_en0 t_sc0 t_frame t0
quit
.endc

.end
