bias: bias line levels and saturation margins at the operating point
* reg1 samples code 255 from the input cell in its coarse phase, so X1 is at
* its highest and the register's PMOS source and cascode have their least room.
* margin = |Vds| - |Vdsat| of each device, from the BSIM4 operating point.
* In each stacked pair (xmpf over xmpf2, xmrs1 over xmrs2) the upper device
* runs in triode by design, so only the lower one is judged as a current source.

.csparam vsup = {vdd}

vdd vdd 0 {vdd}
.include "$ROOT/spice/core.spice"
.include "$ROOT/benches/static_pins.inc"
icode icode 0 1.7u

.control
set num_threads=1

* coarse phase of a full-scale write into reg1
alter ven1 dc = $&vsup
alter vb1 dc = $&vsup
alter vsc1 dc = $&vsup
alter vsr1 dc = $&vsup
alter vld dc = $&vsup
op

* bias lines
let x = v(vbp)
echo "vbp_v = $&x"
let x = v(vcasp)
echo "vcasp_v = $&x"
let x = v(vcasn)
echo "vcasn_v = $&x"
let x = v(vref)
echo "vref_v = $&x"
let x = v(vbr)
echo "vbr_v = $&x"

* saturation margins
* The device name is spliced from variables, because ngspice reads a dot after
* $device as part of the variable's name.
let least = 10
set unit = _v
set nfet_vds = .msky130_fd_pr__nfet_01v8[vds]
set nfet_sat = .msky130_fd_pr__nfet_01v8[vdsat]
set nlvt_vds = .msky130_fd_pr__nfet_01v8_lvt[vds]
set nlvt_sat = .msky130_fd_pr__nfet_01v8_lvt[vdsat]
set plvt_vds = .msky130_fd_pr__pfet_01v8_lvt[vds]
set plvt_sat = .msky130_fd_pr__pfet_01v8_lvt[vdsat]
foreach device xmn0 xmn1 xmn2 xmn3 xmn4 xmnc xmnr xmfc xmoa xmob
  let x = abs(@m.xbias.$device$nfet_vds) - abs(@m.xbias.$device$nfet_sat)
  echo "margin_$device$unit = $&x"
  let least = min(least, x)
end
foreach device xmf
  let x = abs(@m.xbias.$device$nlvt_vds) - abs(@m.xbias.$device$nlvt_sat)
  echo "margin_$device$unit = $&x"
  let least = min(least, x)
end
foreach device xmp0 xmp0c xmpc xmpr xmprc xmpf2 xmpfc xmrs2 xmqn0 xmla xmlb
  let x = abs(@m.xbias.$device$plvt_vds) - abs(@m.xbias.$device$plvt_sat)
  echo "margin_$device$unit = $&x"
  let least = min(least, x)
end
echo "margin_bias_min_v = $&least"

* register source and cascode of reg1
let x = abs(@m.xcore.xreg1.xmp$plvt_vds) - abs(@m.xcore.xreg1.xmp$plvt_sat)
echo "margin_source_v = $&x"
let x = abs(@m.xcore.xreg1.xmpc$plvt_vds) - abs(@m.xcore.xreg1.xmpc$plvt_sat)
echo "margin_cascode_v = $&x"
let x = v(xcore.x1)
echo "x_level_v = $&x"
.endc
.end
