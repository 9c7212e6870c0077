hold: drift of held registers with their bias off over 50 us
* reg0 holds code 0 and reg2 code 255, both read after one transfer (sign -1)
* and again 50 us later with en low in between, the rest of the bank idle.
* Then reg0 holds code 255 after a load and one iteration (sign -1) for 50 us
* while the other three registers copy in turn (2 to 3, 3 to 1, 1 to 2), so
* that each of them turns its bias on and off every third transfer.
* BSIM4 puts gmin across every junction, and the default 1e-12 S leaks about
* 0.8 pA from each storage-gate terminal, more than the kit's own junction
* leakage. We set gmin to 1e-15 so the drift is the devices' own.
.option gmin=1e-15

.param trst = 0.2125u
.param t0 = {trst + 462.5n}
.param fs = 1.7u
.csparam t0 = {t0}

vdd vdd 0 {vdd}
.include "$ROOT/spice/core.spice"
.include "$ROOT/spice/bank.spice"
.include "$ROOT/benches/bank_drive.inc"
.include "$ROOT/benches/phase_replay.inc"
.model phases d_source(input_file="$ROOT/build/phases/hold.vec")

* The drift integrates femtoamperes on the storage gates over 50 us, so the
* deck keeps XSPICE's trtol of 1 and 2 ns steps: trtol 14 with 50 ns steps
* read -2.8 % in place of -0.66 % at fast_hot.

* 255 for slot 4, 0 for the load in slot 6, 255 for the loads in slots 8 and 136
icode icode 0 pwl(0 {fs} {t0 + 5*400n} {fs} {t0 + 5*400n + 10n} 0
+ {t0 + 7*400n} 0 {t0 + 7*400n + 10n} {fs})

.control
set num_threads=1
save v(vout)
let tstop = t0 + 266*400n
tran 1n $&tstop 0 2n

let frames = vector(266)
foreach k 2 4 9 10 134 135 139 264
  let ta = t0 + $k*400n + 300n
  let tb = t0 + $k*400n + 385n
  meas tran vk avg v(vout) from=$&ta to=$&tb
  let frames[$k] = vk
end
let vfs = frames[4] - frames[2]
let drift_code0 = -(frames[134] - frames[9]) / vfs * 100
let drift_code255 = -(frames[135] - frames[10]) / vfs * 100
let drift_busy = -(frames[264] - frames[139]) / vfs * 100
echo "drift_pct = $&drift_code0"
echo "drift_pct = $&drift_code255"
echo "drift_pct = $&drift_busy"
echo "drift_busy_pct = $&drift_busy"
.endc
.end
