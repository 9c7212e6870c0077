loop: phase margin of the sampling loops and the vcasn regulator, switch overdrive
* A small-signal analysis needs one fixed phase, which the clocked logic
* cannot hold, so the phase pins are held by DC sources here.
* Margin: an AC current into X closes each loop, and the sampled gate answers
* H(f). Taken as second order, H has phase -90 deg at fn and |H(fn)|/H(0) is
* 1/(2 zeta), and the phase margin follows from zeta. A response that never
* reaches -90 deg below 100 GHz is dominated by one pole and reads 90 deg.
* Overdrive: vdd - V(node) - Vth of a replica lvt switch with its source at
* the highest node level (0.1 uA W/L criterion), body effect included.
*   coarse_high  reg1 samples code 255 from the input cell (Mc at J_c + FS)
*   coarse_low   reg2 samples -FS from reg0 (Mc at J_c - FS)
*   fine         reg3 samples the fine error of a code-255 load
*   vcasn        vcasn follows its replica vcasn_ref, with reg3 on, and the
*                AC current goes into vcasn_ref

.csparam vsup = {vdd}

vdd vdd 0 {vdd}
.include "$ROOT/spice/core.spice"
.include "$ROOT/benches/static_pins.inc"
icode icode 0 1.7u

* held gates of reg0 (a code-255 source) and of reg3's coarse transistor
vhold_c0 xcore.xreg0.gc 0 0
vhold_f0 xcore.xreg0.gf 0 0
vhold_c3 xcore.xreg3.gc 0 0

* AC test currents into X and into the vcasn regulator's reference
itest_r 0 vcasn_ref 0
itest_1 0 xcore.x1 0
itest_2 0 xcore.x2 0
itest_3 0 xcore.x3 0

* threshold replica of the switches
xrep rep_d rep_g rep_s 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
vrep_s rep_s 0 0
vrep_d rep_d rep_s 0.1
vrep_g rep_g rep_s 0

.control
set num_threads=1

* coarse_high operating point and the node levels of a full-scale write
alter ven1 dc = $&vsup
alter vb1 dc = $&vsup
alter vsc1 dc = $&vsup
alter vsr1 dc = $&vsup
alter vld dc = $&vsup
op
let tmp = v(xcore.xreg1.gc)
set gate_fs = $&tmp
let tmp = v(vref)
set vref_level = $&tmp
let tmp = max(v(xcore.x1), v(xcore.xreg1.gc))
set node_sc = $&tmp
let tmp = v(xcore.bus)
set node_bus = $&tmp
let tmp = v(xin)
set node_ld = $&tmp
let tmp = v(vcasn)
set node_en = $&tmp
alter @itest_1[acmag] = 1
ac dec 50 1k 100g
let h = v(xcore.xreg1.gc) / v(xcore.xreg1.gc)[0]
let phase = cph(h) * 180 / pi
let hmag = mag(h)
meas ac fn when phase = -90 fall=1
meas ac hn find hmag at=fn
let zeta = 1 / (2 * hn)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
set pm_coarse_high = $&pm
alter @itest_1[acmag] = 0
alter ven1 dc = 0
alter vb1 dc = 0
alter vsc1 dc = 0
alter vsr1 dc = 0
alter vld dc = 0

* readout input at its highest: the input cell read straight at code 255
alter vld dc = $&vsup
alter vrd dc = $&vsup
op
let tmp = v(xrd)
set node_rd = $&tmp
alter vld dc = 0
alter vrd dc = 0

* coarse_low: reg0 holds the full-scale write and drives reg2
alter vhold_c0 dc = $gate_fs
alter vhold_f0 dc = $vref_level
alter ven0 dc = $&vsup
alter vb0 dc = $&vsup
alter ven2 dc = $&vsup
alter vb2 dc = $&vsup
alter vsc2 dc = $&vsup
alter vsr2 dc = $&vsup
op
alter @itest_2[acmag] = 1
ac dec 50 1k 100g
let h = v(xcore.xreg2.gc) / v(xcore.xreg2.gc)[0]
let phase = cph(h) * 180 / pi
let hmag = mag(h)
meas ac fn when phase = -90 fall=1
meas ac hn find hmag at=fn
let zeta = 1 / (2 * hn)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
set pm_coarse_low = $&pm
alter @itest_2[acmag] = 0
alter ven0 dc = 0
alter vb0 dc = 0
alter ven2 dc = 0
alter vb2 dc = 0
alter vsc2 dc = 0
alter vsr2 dc = 0

* fine: reg3 holds the full-scale coarse level and samples from the input cell
alter vhold_c3 dc = $gate_fs
alter ven3 dc = $&vsup
alter vb3 dc = $&vsup
alter vsf3 dc = $&vsup
alter vld dc = $&vsup
op
let tmp = max(v(xcore.x3), v(xcore.xreg3.gf))
set node_sf = $&tmp
alter @itest_3[acmag] = 1
ac dec 50 1k 100g
let h = v(xcore.xreg3.gf) / v(xcore.xreg3.gf)[0]
let phase = cph(h) * 180 / pi
let hmag = mag(h)
meas ac fn when phase = -90 fall=1
meas ac hn find hmag at=fn
let zeta = 1 / (2 * hn)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
set pm_fine = $&pm
alter @itest_3[acmag] = 0

* vcasn regulator
alter @itest_r[acmag] = 1
ac dec 50 1k 100g
let h = v(vcasn) / v(vcasn_ref)
let h = h / h[0]
let phase = cph(h) * 180 / pi
let hmag = mag(h)
meas ac fn when phase = -90 fall=1
meas ac hn find hmag at=fn
let zeta = 1 / (2 * hn)
let pm = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
set pm_vcasn = $&pm

* switch overdrive; Vth is taken at the highest level the data switches pass,
* which is conservative for the lower nodes. The cascode-gate switch is a
* transmission gate whose PMOS passes vcasn, so only its level is printed.
let levels = vector(5)
let levels[0] = $node_sc
let levels[1] = $node_sf
let levels[2] = $node_bus
let levels[3] = $node_ld
let levels[4] = $node_rd
let top = vecmax(levels)
let ov = vsup - levels
set top_level = $&top
let x = ov[0]
set ov_sc = $&x
let x = ov[1]
set ov_sf = $&x
let x = ov[2]
set ov_bus = $&x
let x = ov[3]
set ov_ld = $&x
let x = ov[4]
set ov_rd = $&x
alter vrep_s dc = $top_level
dc vrep_g 0.2 1.2 0.01
let irep = -i(vrep_d)
meas dc vt when irep = 0.56u
echo "vth_switch_v = $&vt"
echo "node_max_v = $top_level"
echo "vcasn_v = $node_en"
let x = $ov_sc - vt
echo "overdrive_sc_v = $&x"
let x = $ov_sf - vt
echo "overdrive_sf_v = $&x"
let x = $ov_bus - vt
echo "overdrive_bus_v = $&x"
let x = $ov_ld - vt
echo "overdrive_ld_v = $&x"
let x = $ov_rd - vt
echo "overdrive_rd_v = $&x"

echo "phase_margin_deg = $pm_coarse_high"
echo "phase_margin_deg = $pm_coarse_low"
echo "phase_margin_deg = $pm_fine"
echo "phase_margin_deg = $pm_vcasn"
echo "pm_coarse_high_deg = $pm_coarse_high"
echo "pm_coarse_low_deg = $pm_coarse_low"
echo "pm_fine_deg = $pm_fine"
echo "pm_vcasn_deg = $pm_vcasn"
.endc
.end
