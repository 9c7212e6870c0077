fpn: per-iteration copy error of one register, one mismatch sample
* Frames from reg0 after 1 and 2 iterations, sign -1 as in the copy bench.
*   copy_error_pct = A2 - A1, in % of full scale

* reltol as in the copy bench: at 1e-4 a sample moved by up to 0.18 % FS
.option reltol=1e-5

.param code = 128
.param trst = 0.2125u
.param t0 = {trst + 462.5n}
.param fs = 1.7u
.csparam t0 = {t0}

vdd vdd 0 {vdd}
.include "$ROOT/spice/core.spice"
.include "$ROOT/spice/bank.spice"
.include "$ROOT/benches/bank_drive.inc"
.include "$ROOT/benches/phase_replay.inc"
.model phases d_source(input_file="$ROOT/build/phases/fpn.vec")
.option xtrtol=14

icode icode 0 pwl(0 {fs} {t0 + 400n} {fs} {t0 + 400n + 10n} {fs*code/255})

.control
set num_threads=1
save v(vout)
let tstop = t0 + 9*400n
tran 1n $&tstop 0 50n

let frames = vector(9)
foreach k 0 1 5 8
  let ta = t0 + $k*400n + 300n
  let tb = t0 + $k*400n + 385n
  meas tran vk avg v(vout) from=$&ta to=$&tb
  let frames[$k] = vk
end
let v0 = frames[1]
let vfs = frames[0] - v0
let a1 = -(frames[5] - v0) / vfs * 100
let a2 = -(frames[8] - v0) / vfs * 100
let copy_error_pct = a2 - a1
echo "copy_error_pct = $&copy_error_pct"
.endc
.end
