noise: random copy noise per iteration, an estimate from .noise and kT/C
* ngspice has no periodic noise analysis, so this is an estimate. reg0 drives
* the bus with its gates at the level a write of zero current leaves, and reg1
* sits in its fine phase with its coarse gate at that level too. Zero current
* puts both coarse transistors at J_c, where the sum of their gm is largest.
* Per transfer we add three terms in power:
*   loop  the .noise of reg1's fine gate times gm_f, weighted by
*         1 - cos(2 pi f T): what is slower than a transfer (T = 400 ns)
*         is common to a write and the next read and cancels
*   kT/C  gm_f sqrt(kT / C), with C the whole fine-loop capacitance
*   bias  gm_p times the change of vbp over one transfer, from the .noise
*         spectrum of vbp weighted by 2 (1 - cos(2 pi f T)); vbp is in the
*         loop term too, so this counts it twice
*   coarse  the .noise of reg1's coarse gate in its coarse phase (sc and sr
*         on), from 100 kHz up, times gm_c at X; the fine phase takes out all
*         but exp(-T_f / tau_f) of it, with T_f = 262.5 ns
* One iteration is two transfers, so copy_noise_pct = sqrt(2) times the sum.
* The phase pins are held by DC sources, because a small-signal analysis
* needs one fixed phase, which the clocked logic cannot hold.

.csparam vsup = {vdd}

vdd vdd 0 {vdd}
.include "$ROOT/spice/core.spice"
.include "$ROOT/benches/static_pins.inc"
icode icode 0 0

* held gates of the source and of reg1's coarse transistor
* reg1's coarse gate is held through a noiseless resistor, which is opened for
* the coarse phase
vhold_c0 xcore.xreg0.gc 0 0
vhold_f0 xcore.xreg0.gf 0 0
vhold_c1 hold_c1 0 0
rhold_c1 hold_c1 xcore.xreg1.gc 1m noisy=0

* simulation temperature, read in the control block
btemp celsius 0 v = temper

* test currents into X of reg1 and out of vbp
itest_x 0 xcore.x1 0
itest_b vbp 0 0

.control
set num_threads=1

* write at code 0: reg2 in its coarse phase with nothing else on the bus.
* The input cell is left off, because at code 0 the bench's 10 Mohm still
* draws about 0.1 uA through its diode.
alter ven2 dc = $&vsup
alter vb2 dc = $&vsup
alter vsc2 dc = $&vsup
alter vsr2 dc = $&vsup
op
let tmp = v(xcore.xreg2.gc)
set vgate_c = $&tmp
let tmp = v(vref)
set vgate_f = $&tmp
alter ven2 dc = 0
alter vb2 dc = 0
alter vsc2 dc = 0
alter vsr2 dc = 0

* transfer: reg0 source, reg1 destination in its fine phase
alter vhold_c0 dc = $vgate_c
alter vhold_f0 dc = $vgate_f
alter vhold_c1 dc = $vgate_c
alter ven0 dc = $&vsup
alter vb0 dc = $&vsup
alter ven1 dc = $&vsup
alter vb1 dc = $&vsup
alter vsf1 dc = $&vsup
op
let tmp = v(xcore.xreg1.gf)
set gf_base = $&tmp
let tmp = v(celsius) + 273.15
set kelvin = $&tmp
let tmp = v(vbp)
set vbp_base = $&tmp

* gm_f from 1 nA into X, which the fine loop takes up in Mf
alter itest_x dc = 1n
op
let tmp = 1n / (v(xcore.xreg1.gf) - $gf_base)
set gm_f = $&tmp
alter itest_x dc = 0

* gm_p from 1 nA out of vbp, seen by both sources on the bus
alter itest_b dc = 1n
op
let tmp = $gm_f * (v(xcore.xreg1.gf) - $gf_base) / (v(vbp) - $vbp_base) / 2
let tmp = abs(tmp)
set gm_p = $&tmp
alter itest_b dc = 0

* fine-loop capacitance from its closed-loop corner, tau_f = C / gm_f
alter @itest_x[acmag] = 1
ac dec 40 1k 10g
let zx = mag(v(xcore.x1))
let zx0 = zx[0]
meas ac f_fine when zx = $&zx0/sqrt(2) fall=1
let tmp = 1 / (2 * pi * f_fine)
set tau_f = $&tmp
let tmp = $gm_f * $tau_f
set c_fine = $&tmp

* loop term
noise v(xcore.xreg1.gf) itest_x dec 20 1 100g 1
setplot previous
let n = length(frequency)
let weight = 1 - cos(2 * pi * frequency * 400n)
let density = onoise_spectrum^2 * weight
let df = frequency[1,n-1] - frequency[0,n-2]
let mid = (density[1,n-1] + density[0,n-2]) / 2
let tmp = $gm_f * sqrt(mean(df * mid) * (n - 1))
set sigma_loop = $&tmp

* every device's share, ranked by the bench's post script
set filetype=ascii
write noise_loop.raw

* kT/C term
let tmp = $gm_f * sqrt(1.380649e-23 * $kelvin / $c_fine)
set sigma_ktc = $&tmp

* bias-line term
alter @itest_b[acmag] = 1
noise v(vbp) itest_b dec 20 1 100g
setplot previous
let n = length(frequency)
let weight = 2 * (1 - cos(2 * pi * frequency * 400n))
let density = onoise_spectrum^2 * weight
let df = frequency[1,n-1] - frequency[0,n-2]
let mid = (density[1,n-1] + density[0,n-2]) / 2
let var_vbp = mean(df * mid) * (n - 1)
let sigma_bias = $gm_p * sqrt(var_vbp)

set sigma_bias = $&sigma_bias

* coarse-sample term: reg1 in its coarse phase, reg0 still the source
alter rhold_c1 = 1e15
alter @itest_b[acmag] = 0
alter vsf1 dc = 0
alter vsc1 dc = $&vsup
alter vsr1 dc = $&vsup
op
let tmp = v(xcore.xreg1.gc)
set gc_base = $&tmp
alter itest_x dc = 1n
op
let tmp = 1n / (v(xcore.xreg1.gc) - $gc_base)
set gm_c = $&tmp
alter itest_x dc = 0
noise v(xcore.xreg1.gc) itest_x dec 20 100k 100g
setplot previous
let n = length(frequency)
let density = onoise_spectrum^2
let df = frequency[1,n-1] - frequency[0,n-2]
let mid = (density[1,n-1] + density[0,n-2]) / 2
let tmp = sqrt(mean(df * mid) * (n - 1))
set vn_coarse = $&tmp
let tmp = $gm_c * $vn_coarse * exp(-262.5n / $tau_f)
set sigma_coarse = $&tmp

let per_transfer = sqrt($sigma_loop^2 + $sigma_ktc^2 + $sigma_bias^2 + $sigma_coarse^2)
let copy_noise_pct = sqrt(2) * per_transfer / 1.7u * 100
let loop_pct = $sigma_loop / 1.7u * 100
let ktc_pct = $sigma_ktc / 1.7u * 100
let bias_pct = $sigma_bias / 1.7u * 100
let coarse_pct = $sigma_coarse / 1.7u * 100
let gm_c_us = $gm_c * 1e6
let vn_coarse_uv = $vn_coarse * 1e6
let gm_f_us = $gm_f * 1e6
let gm_p_us = $gm_p * 1e6
let tau_f_ns = $tau_f * 1e9
let c_fine_ff = $c_fine * 1e15
echo "copy_noise_pct = $&copy_noise_pct"
echo "loop_term_pct = $&loop_pct"
echo "ktc_term_pct = $&ktc_pct"
echo "bias_term_pct = $&bias_pct"
echo "coarse_term_pct = $&coarse_pct"
echo "gm_c_us = $&gm_c_us"
echo "vn_coarse_uv = $&vn_coarse_uv"
echo "gm_f_us = $&gm_f_us"
echo "gm_p_us = $&gm_p_us"
echo "tau_f_ns = $&tau_f_ns"
echo "c_fine_ff = $&c_fine_ff"
.endc
.end
