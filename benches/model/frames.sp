model frames: frame pairs at R = 1 and R = 6 at five codes in a row
* For each code the self-test sequencer's program runs twice on reg0 through
* reg1: load, frame B, R iterations, frame A, with R = 1 and then R = 6.
* Frames carry sign -1 as in the copy bench, in % of full scale. The model
* bench runs this deck twice: at codes 16 to 240 for the register model's
* parameters, and at codes 0 to 255 for the transistors' gain that the model
* is compared with.

.option reltol=1e-5

.param trst = 0.2125u
.param t0 = {trst + 462.5n}
.param fs = 1.7u
.csparam t0 = {t0}
.param code1 = 0
.param code2 = 64
.param code3 = 128
.param code4 = 192
.param code5 = 255
.csparam code1 = {code1}
.csparam code2 = {code2}
.csparam code3 = {code3}
.csparam code4 = {code4}
.csparam code5 = {code5}

vdd vdd 0 {vdd}
.include "$ROOT/spice/core.spice"
.include "$ROOT/spice/bank.spice"
.include "$ROOT/benches/bank_drive.inc"
.include "$ROOT/benches/phase_replay.inc"
.model phases d_source(input_file="$ROOT/build/phases/repeats.vec")
.option xtrtol=14

* 255 for the full-scale read in slot 0, then code k from slot 20k + 1
icode icode 0 pwl(0 {fs}
+ {t0 + 400n} {fs} {t0 + 410n} {fs*code1/255}
+ {t0 + 8400n} {fs*code1/255} {t0 + 8410n} {fs*code2/255}
+ {t0 + 16400n} {fs*code2/255} {t0 + 16410n} {fs*code3/255}
+ {t0 + 24400n} {fs*code3/255} {t0 + 24410n} {fs*code4/255}
+ {t0 + 32400n} {fs*code4/255} {t0 + 32410n} {fs*code5/255})

.control
set num_threads=1
save v(vout)
let tstop = t0 + 102*400n
tran 1n $&tstop 0 50n

let frames = vector(102)
foreach k 0 1 3 6 8 21 23 26 28 41 43 46 48 61 63 66 68 81 83 86 88 101
  let ta = t0 + $k*400n + 300n
  let tb = t0 + $k*400n + 385n
  meas tran vk avg v(vout) from=$&ta to=$&tb
  let frames[$k] = vk
end
let v0 = frames[1]
let vfs = frames[0] - v0
let f = -(frames - v0) / vfs * 100

let b1 = f[3]
let a1 = f[6]
let b6 = f[8]
let a6 = f[21]
echo "frames code $&code1 b1 $&b1 a1 $&a1 b6 $&b6 a6 $&a6"

let b1 = f[23]
let a1 = f[26]
let b6 = f[28]
let a6 = f[41]
echo "frames code $&code2 b1 $&b1 a1 $&a1 b6 $&b6 a6 $&a6"

let b1 = f[43]
let a1 = f[46]
let b6 = f[48]
let a6 = f[61]
echo "frames code $&code3 b1 $&b1 a1 $&a1 b6 $&b6 a6 $&a6"

let b1 = f[63]
let a1 = f[66]
let b6 = f[68]
let a6 = f[81]
echo "frames code $&code4 b1 $&b1 a1 $&a1 b6 $&b6 a6 $&a6"

let b1 = f[83]
let a1 = f[86]
let b6 = f[88]
let a6 = f[101]
echo "frames code $&code5 b1 $&b1 a1 $&a1 b6 $&b6 a6 $&a6"
.endc
.end
