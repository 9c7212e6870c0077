wake: reads after the readout has slept for 0.4 us and for 4 us
* V0 and the input cell's code 255 are read with the readout on since reset,
* then again after it has slept for one transfer and for ten, each time woken
* eight transfers before the reads. Every pair of reads follows idle
* transfers. Shifts are in % of full scale:
*   short_pct = max(abs(V0' - V0), abs(V255' - V255)) / (V255 - V0), 0.4 us asleep
*   long_pct  = the same after 4 us asleep
.option reltol=1e-5

.param trst = 0.2125u
.param t0 = {trst + 462.5n}
.param fs = 1.7u
.csparam t0 = {t0}

vdd vdd 0 {vdd}
.include "$ROOT/spice/core.spice"
.include "$ROOT/spice/bank.spice"
.include "$ROOT/benches/bank_drive.inc"
.include "$ROOT/benches/phase_replay.inc"
.model phases d_source(input_file="$ROOT/build/phases/wake.vec")
.option xtrtol=14

icode icode 0 dc {fs}

.control
set num_threads=1
save v(vout)
let tstop = t0 + 45*400n
tran 1n $&tstop 0 50n

let frames = vector(45)
foreach k 12 13 23 24 43 44
  let ta = t0 + $k*400n + 300n
  let tb = t0 + $k*400n + 385n
  meas tran vk avg v(vout) from=$&ta to=$&tb
  let frames[$k] = vk
end
let vfs = frames[13] - frames[12]
let v0_short = abs(frames[23] - frames[12]) / vfs * 100
let fs_short = abs(frames[24] - frames[13]) / vfs * 100
let v0_long = abs(frames[43] - frames[12]) / vfs * 100
let fs_long = abs(frames[44] - frames[13]) / vfs * 100
let short_pct = max(v0_short, fs_short)
let long_pct = max(v0_long, fs_long)
let error_pct = max(short_pct, long_pct)
echo "error_pct = $&error_pct"
echo "short_pct = $&short_pct"
echo "long_pct = $&long_pct"
echo "v0_short_pct = $&v0_short"
echo "fs_short_pct = $&fs_short"
echo "v0_long_pct = $&v0_long"
echo "fs_long_pct = $&fs_long"
.endc
.end
