model frames: frame pairs at two repeat counts at five codes in a row
* For each code the self-test sequencer's program runs twice on reg0 through
* reg1: load, frame B, R iterations, frame A, with R = r_low and then
* R = r_high. Frames carry sign -1 as in the copy bench, in % of full scale.
* The model bench runs this deck with the pairs at R = 1 and 6 (bench program
* repeats) for the register model's parameters, and with the pairs at R = 2
* and 4 (bench program repeats_check) for the transistors' gain that the
* model is compared with.

.option reltol=1e-5

.param r_low = 1
.param r_high = 6
.param trst = 0.2125u
.param t0 = {trst + 462.5n}
.param fs = 1.7u
.csparam t0 = {t0}
.csparam r_low = {r_low}
.csparam r_high = {r_high}

* slots of one code: load, frame B, 2 r_low copies, frame A, the same at r_high
.param stride = {6 + 2*r_low + 2*r_high}
.csparam stride = {stride}

vdd vdd 0 {vdd}
.include "$ROOT/spice/core.spice"
.include "$ROOT/spice/bank.spice"
.include "$ROOT/benches/bank_drive.inc"
.include "$ROOT/benches/phase_replay.inc"
.model phases d_source(input_file="$ROOT/build/phases/repeats.vec")
.option xtrtol=14

* 255 for the full-scale read in slot 0, then code k from slot stride k + 1,
* during the last read of the code before
icode icode 0 pwl(0 {fs}
+ {t0 + 400n} {fs} {t0 + 410n} 0
+ {t0 + (stride + 1)*400n} 0 {t0 + (stride + 1)*400n + 10n} {fs*64/255}
+ {t0 + (2*stride + 1)*400n} {fs*64/255} {t0 + (2*stride + 1)*400n + 10n} {fs*128/255}
+ {t0 + (3*stride + 1)*400n} {fs*128/255} {t0 + (3*stride + 1)*400n + 10n} {fs*192/255}
+ {t0 + (4*stride + 1)*400n} {fs*192/255} {t0 + (4*stride + 1)*400n + 10n} {fs})

.control
set num_threads=1
save v(vout)
let slots = 2 + 5*stride
let tstop = t0 + slots*400n
tran 1n $&tstop 0 50n

* frame of slot k: VOUT over 300..385 ns of the transfer
let frames = vector(slots)
let k = 0
while k < slots
  let ta = t0 + k*400n + 300n
  let tb = t0 + k*400n + 385n
  meas tran vk avg v(vout) from=$&ta to=$&tb
  let frames[k] = vk
  let k = k + 1
end
let v0 = frames[1]
let vfs = frames[0] - v0
let f = -(frames - v0) / vfs * 100

* slots of the four frames of code j, from 2 + stride j
let b_low = 3
let a_low = 4 + 2*r_low
let b_high = a_low + 2
let a_high = b_high + 1 + 2*r_high
let codes = vector(5)
let codes[0] = 0
let codes[1] = 64
let codes[2] = 128
let codes[3] = 192
let codes[4] = 255
let j = 0
while j < 5
  let base = j*stride
  let code = codes[j]
  let b1 = f[base + b_low]
  let a1 = f[base + a_low]
  let b2 = f[base + b_high]
  let a2 = f[base + a_high]
  echo "frames code $&code r $&r_low b $&b1 a $&a1 r $&r_high b $&b2 a $&a2"
  let j = j + 1
end
.endc
.end
