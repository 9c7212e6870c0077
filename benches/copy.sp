copy: frames B, A1 and A6 of one register copied six times at one code
* Frames are read from reg0 after 1 + 2R transfers, so each carries sign -1.
* F = -(V - V0) / (V_dir(255) - V0) in % of full scale.
*   offset_pct      = (A6 - A1) / 5
*   frame_shift_pct = A6 - B

* The storage gates float between their samples, so a per-iteration figure of
* 0.1 % rests on about 100 uV of gate voltage. At the default reltol of 1e-3
* the figure moved by 0.1 %, and at 1e-4 by 0.04 %. At code 128, typical,
* this deck reads the offset 0.011 % FS and the frame shift 0.07 % FS above a
* run at reltol 1e-6, trtol 1 and steps up to 0.2 ns.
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
.model phases d_source(input_file="$ROOT/build/phases/copy.vec")
.option xtrtol=14

* 255 for the full-scale read in slot 0, the code from slot 1
icode icode 0 pwl(0 {fs} {t0 + 400n} {fs} {t0 + 400n + 10n} {fs*code/255})

.control
set num_threads=1
save v(vout)
let tstop = t0 + 18*400n
tran 1n $&tstop 0 50n

let frames = vector(18)
foreach k 0 1 3 6 17
  let ta = t0 + $k*400n + 300n
  let tb = t0 + $k*400n + 385n
  meas tran vk avg v(vout) from=$&ta to=$&tb
  let frames[$k] = vk
end
let v0 = frames[1]
let vfs = frames[0] - v0
let f = -(frames - v0) / vfs * 100

let b = f[3]
let a1 = f[6]
let a6 = f[17]
let offset_pct = (a6 - a1) / 5
let frame_shift_pct = a6 - b
echo "offset_pct = $&offset_pct"
echo "frame_shift_pct = $&frame_shift_pct"
echo "frame_b_pct = $&b"
echo "frame_a1_pct = $&a1"
echo "frame_a6_pct = $&a6"
.endc
.end
