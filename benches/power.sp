power: supply power of the bank while copying
* Mean of vdd times its current over passes 2 to 4 of the gain program, where
* the four registers copy in turn with the readout asleep (power mode), phase
* drivers included. The registers hold codes 16 and 240, and the input cell
* carries code 128 from the end of the loads.

.param code_low = 16 code_high = 240 code = 128
.param trst = 0.2125u
.param t0 = {trst + 462.5n}
.param fs = 1.7u
.csparam t0 = {t0}

vdd vdd 0 {vdd}
.include "$ROOT/spice/core.spice"
.include "$ROOT/spice/bank.spice"
.include "$ROOT/benches/bank_drive.inc"
.include "$ROOT/benches/phase_replay.inc"
.model phases d_source(input_file="$ROOT/build/phases/gain.vec")
.option xtrtol=14

icode icode 0 pwl(0 {fs*code_low/255} {t0 + 3*400n} {fs*code_low/255}
+ {t0 + 3*400n + 10n} {fs*code_high/255} {t0 + 5*400n} {fs*code_high/255}
+ {t0 + 5*400n + 10n} {fs*code/255})

.control
set num_threads=1
save vdd#branch v(vdd)
let tstop = t0 + 24*400n
tran 1n $&tstop 0 50n
let ta = t0 + 12*400n
let tb = t0 + 24*400n
let p = -v(vdd) * vdd#branch
meas tran pavg avg p from=$&ta to=$&tb
let copy_uw = pavg * 1e6
echo "copy_uw = $&copy_uw"
.endc
.end
