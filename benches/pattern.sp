pattern: four codes written into the four registers and read back
* Definition. V0 is VOUT with rd on and nothing else on the bus, V_dir(c) the
* input cell read straight. Every transfer inverts the sign, so a register read
* after n transfers gives (-1)^n (V_reg - V0), which is compared with
* V_dir(c) - V0 and scaled by V_dir(255) - V0.
*   reg0  code b = 255  LOAD             n = 1, sign -1
*   reg1  code a = 0    LOAD, COPY       n = 2, sign +1
*   reg2  code d = 85   LOAD             n = 1, sign -1
*   reg3  code c = 170  LOAD, COPY       n = 2, sign +1
* Code a follows code 255 with no idle transfer, which is the hardest step for
* the input cell. code0_residual_pct is what the cell still sources in the
* first transfer after the step, and code0_source_pct the part of it that the
* source's own 10 Mohm draws at the cell's input level.
* vdd ramps from 0 V with the reference on; the logic starts once the
* 2 us bias lines have settled.

.param trst = 25.0125u
.param t0 = {trst + 462.5n}
.param pb0 = 0 pb1 = 0 pb2 = 0
.param fs = 1.7u
.csparam t0 = {t0}
.csparam fs = {fs}

vdd vdd 0 pwl(0 0 1u {vdd})
.include "$ROOT/spice/core.spice"
.include "$ROOT/spice/bank.spice"
.include "$ROOT/benches/bank_drive.inc"
.include "$ROOT/benches/phase_logic.inc"
.option xtrtol=14

* code current: 255 from slot 3, a from 6, b from 9, c from 12, d from 16
icode icode 0 pwl(0 0
+ {t0 + 3*400n} 0 {t0 + 3*400n + 10n} {fs}
+ {t0 + 6*400n} {fs} {t0 + 6*400n + 10n} 0
+ {t0 + 9*400n} 0 {t0 + 9*400n + 10n} {fs}
+ {t0 + 12*400n} {fs} {t0 + 12*400n + 10n} {fs*170/255}
+ {t0 + 16*400n} {fs*170/255} {t0 + 16*400n + 10n} {fs*85/255})

.control
set num_threads=1
save v(vout) v(icode)
let tstop = t0 + 23*400n
tran 1n $&tstop 0 10n

* frame of slot k: VOUT over 300..385 ns of the transfer
let frames = vector(23)
foreach k 2 4 5 6 10 13 17 19 20 21 22
  let ta = t0 + $k*400n + 300n
  let tb = t0 + $k*400n + 385n
  meas tran fk avg v(vout) from=$&ta to=$&tb
  let frames[$k] = fk
end

let v0 = frames[2]
let vfs = frames[4] - v0
let dir_a = frames[6] - v0
let dir_b = frames[10] - v0
let dir_c = frames[13] - v0
let dir_d = frames[17] - v0
let err0 = abs(-(frames[19] - v0) - dir_b) / vfs * 100
let err1 = abs((frames[20] - v0) - dir_a) / vfs * 100
let err2 = abs(-(frames[21] - v0) - dir_d) / vfs * 100
let err3 = abs((frames[22] - v0) - dir_c) / vfs * 100
let error_pct = max(max(err0, err1), max(err2, err3))

* self-check: reg0 taken without its sign reads near 200 %
let sign_check_pct = abs((frames[19] - v0) - dir_b) / vfs * 100

* input cell one transfer after the step from 255 to 0 (slot 6)
* Taken one slot too early, in slot 5, the same formula reads the second
* full-scale read, near 100 %.
let code0_residual_pct = dir_a / vfs * 100
let code0_early_pct = (frames[5] - v0) / vfs * 100
let ta = t0 + 6*400n + 300n
let tb = t0 + 6*400n + 385n
meas tran icode_0 avg v(icode) from=$&ta to=$&tb
* 10 Mohm is rcode in bank_drive.inc
let code0_source_pct = icode_0 / 10e6 / fs * 100
let ta = t0 + 5*400n + 300n
let tb = t0 + 5*400n + 385n
meas tran icode_255 avg v(icode) from=$&ta to=$&tb

echo "error_pct = $&error_pct"
echo "reg0_err_pct = $&err0"
echo "reg1_err_pct = $&err1"
echo "reg2_err_pct = $&err2"
echo "reg3_err_pct = $&err3"
echo "sign_check_pct = $&sign_check_pct"
echo "code0_residual_pct = $&code0_residual_pct"
echo "code0_early_pct = $&code0_early_pct"
echo "code0_source_pct = $&code0_source_pct"
echo "icode_0_v = $&icode_0"
echo "icode_255_v = $&icode_255"
let vout_v0 = v0
let vout_max = frames[4]
let vout_min = frames[19]
echo "vout_v0_v = $&vout_v0"
echo "vout_255_pos_v = $&vout_max"
echo "vout_255_neg_v = $&vout_min"
let vout_0_pos = frames[6]
let vout_0_neg = frames[20]
echo "vout_0_dir_v = $&vout_0_pos"
echo "vout_0_reg_v = $&vout_0_neg"

* codes against the full-scale read: the input cell read straight, and each
* register read back with its sign restored
let direct0 = dir_b / vfs * 255
let direct1 = dir_a / vfs * 255
let direct2 = dir_d / vfs * 255
let direct3 = dir_c / vfs * 255
let read0 = -(frames[19] - v0) / vfs * 255
let read1 = (frames[20] - v0) / vfs * 255
let read2 = -(frames[21] - v0) / vfs * 255
let read3 = (frames[22] - v0) / vfs * 255
echo "reg0_code_written = 255"
echo "reg0_code_direct = $&direct0"
echo "reg0_code_read = $&read0"
echo "reg1_code_written = 0"
echo "reg1_code_direct = $&direct1"
echo "reg1_code_read = $&read1"
echo "reg2_code_written = 85"
echo "reg2_code_direct = $&direct2"
echo "reg2_code_read = $&read2"
echo "reg3_code_written = 170"
echo "reg3_code_direct = $&direct3"
echo "reg3_code_read = $&read3"
.endc
.end
