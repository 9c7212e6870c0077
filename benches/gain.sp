gain: per-iteration copy gain from frames at R = 1 and R = 6, two codes
* reg0 carries code 16 and reg2 code 240, each copied through its partner.
* The readout sleeps over passes 2 to 4, as in the power mode.
* Signs and the readout gain cancel in the ratio:
*   G^5 = (A6(240) - A6(16)) / (A1(240) - A1(16)),  error_pct = abs(1 - G)

* The storage gates float between their samples, so a per-iteration figure of
* 0.1 % rests on about 100 uV of gate voltage. At the default reltol of 1e-3
* the figure moved by 0.1 %; 1e-5 agrees with 1e-6 within 0.005 %.
.option reltol=1e-5

.param code_low = 16 code_high = 240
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

* low code for the load in slot 2, high code from slot 3
icode icode 0 pwl(0 {fs*code_low/255} {t0 + 3*400n} {fs*code_low/255}
+ {t0 + 3*400n + 10n} {fs*code_high/255})

.control
set num_threads=1
save v(vout)
let tstop = t0 + 35*400n
tran 1n $&tstop 0 50n

let frames = vector(35)
foreach k 9 10 33 34
  let ta = t0 + $k*400n + 300n
  let tb = t0 + $k*400n + 385n
  meas tran vk avg v(vout) from=$&ta to=$&tb
  let frames[$k] = vk
end
let ratio = (frames[34] - frames[33]) / (frames[10] - frames[9])
let g = ratio^(1/5)
let error_pct = abs(1 - g) * 100
echo "error_pct = $&error_pct"
echo "gain = $&g"
.endc
.end
