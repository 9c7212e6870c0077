* phase logic in d_cosim, with its clock, reset and program select
* The deck sets trst and the program bits pb0..pb2.

* The clock's edges are 0.3 ns, as in the recordings that the other decks
* replay. It starts 8.5 periods before the reset release, because every edge
* is a breakpoint that costs time points, and its rising edges cross 0.9 V at
* 0.15 ns + k 25 ns.
vclk clk 0 pulse(0 1.8 {trst - 212.5n} 0.3n 0.3n 12.2n 25n)
vrst rstn 0 pwl(0 0 {trst} 0 {trst + 0.3n} 1.8)
vpb0 pb0 0 {1.8 * pb0}
vpb1 pb1 0 {1.8 * pb1}
vpb2 pb2 0 {1.8 * pb2}
aadc [pb2 pb1 pb0 rstn clk] [dpb2 dpb1 dpb0 drstn dclk] adc_in
.model adc_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* logic, one input and one output vector
* d_cosim takes the first pin of a vector as its top bit, so both vectors are
* listed from the top bit down. The 0.3 ns delay stands for clock to output.
alogic [dpb2 dpb1 dpb0 drstn dclk]
+ [dron dframe drd dld dsr3 dsr2 dsr1 dsr0 dsf3 dsf2 dsf1 dsf0
+ dsc3 dsc2 dsc1 dsc0 db3 db2 db1 db0 den3 den2 den1 den0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bank_cosim.vvp"] delay=0.3n
