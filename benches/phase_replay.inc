* phase lines of the logic replayed from a d_source vector file
* `make rtl` records each bench program from the same RTL with the clock
* and output delay of phase_logic.inc and a reset release at 212.5 ns, so a
* deck that includes this sets trst = 212.5 ns and names the file in its own
* .model phases d_source(input_file = ...). The logic takes nothing from the
* analog side, so the lines are the same as in d_cosim, and the deck does
* without the clock's breakpoints, which cost half of its time points.
aphases [dron dframe drd dld dsr3 dsr2 dsr1 dsr0 dsf3 dsf2 dsf1 dsf0
+ dsc3 dsc2 dsc1 dsc0 db3 db2 db1 db0 den3 den2 den1 den0] phases
