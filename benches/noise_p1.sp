noise_p1: output noise of the SC amplifier held in the auto-zero state (p1), for the noise estimate
* One part of the noise estimate (batteryref/noise.py): ngspice has no periodic noise analysis, so
* the clocked amplifier is frozen in the p1 state by DC phase levels and .noise is run on it.
* State: p1, p1e high (p1b, p1eb low), p2 low (p2b high): Sfb closes the op-amp's unity feedback
* (oa_out = fb = x), plates A (C1) and B (C2) sit on vbe1, the extra Miller capacitor Ccx is in.
* The amplifier is built here from its leaves (opamp, sc_switches, cap_array) wired exactly as
* spice/sc_amp.spice wires them (same instance lines, same nets), so that x, the op-amp's inverting
* input and the top plates of C1 and C2, is a top-level node; vcm is tied to vbe1 as at the top
* level (spice/batteryref.spice), whose wire loads are copied here.
* The real ptat_core drives vbe1 (vcm and both plates) and vbe2; the real bias_gen, enabled,
* drives its gates.
* Next stage: the real sample_hold with its 2 pF load, in its p1 state in averaging mode: sh low
* (Cs and the hold node off oa_out), shr high (Cs shared with the hold node).
* What freezes at x when Sfb opens is the charge C1 (x - pa) + C2 (x - pb): the probe Bq (a
* behavioural source that reads voltages and drives nothing) gives it over C1 + C2 as v(q), the
* output that noise.py integrates from 1 kHz up. The plates' switches SA1 and SB1 are inside the
* loop, so v(x) - v(vbe1) is not the same: the deck runs v(x, vbe1) and v(x) too, for comparison.
* Prints: out_dc_p1_v (oa_out, must be well inside the rails), x_dc_p1_v, dvbe_p1_mv (the core
* runs), and ngspice's own integrated output noise over the whole sweep (1 Hz to 1 GHz):
* onoise_p1_q_uv, onoise_p1_diff_uv (v(x, vbe1)), onoise_p1_x_uv, which noise.py checks its own
* integration of the raw files against. Writes noise_p1_q.raw, noise_p1_diff.raw, noise_p1_x.raw
* (the noise1 plots: frequency, onoise_spectrum and each device's contribution).
.param vdd=1.8
* The leaf blocks come from the netlist that the run supplies ($SIGNOFF_NETLIST, or the leaf
* includes that batteryref.run writes); the deck includes none of its own, so that a drawn and
* extracted block is what it simulates. C1 and C2 (farads) are passed by noise.py, which reads
* them in that same netlist; the values below are defaults only.
.param c1=9.8e-12
.param c2=1.02e-12

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven ens 0 {vdd}
Ren ens en 1k

Xbias vdd vss en pbias nb bias_ok bias_gen
Xcore vdd vss pbias vbe1 vbe2 ptat_core
Cw_nb nb vss 20f $ estimated wire load, as in batteryref
Cw_vbe1 vbe1 vss 10f $ estimated wire load, as in batteryref
Cw_vbe2 vbe2 vss 10f $ estimated wire load, as in batteryref
Cw_oa_out oa_out vss 15f $ estimated wire load, as in batteryref

* ---- sc_amp from its leaves, as spice/sc_amp.spice (vcm = vbe1; oa_out and fb joined, as at the top)
Xoa vdd vss vbe1 x oa_out nb p1 p1b opamp
Xsw vdd vss x oa_out pa pb vbe1 vbe2 p1 p1b p1e p1eb p2 p2b sc_switches
Xca x pa pb vss cap_array
Cw_fb oa_out vss 10f $ estimated wire load, as in sc_amp

* ---- probe (reads voltages, drives nothing): the charge frozen at x when Sfb opens, over C1 + C2
Bq q 0 V = ({c1}*(v(x) - v(pa)) + {c2}*(v(x) - v(pb)))/({c1} + {c2})

* ---- next stage: the sample-and-hold and its 2 pF load
* gear lines on avg (high): one Cs unit, the last gear (k = 1/16) that vn_uvrms judges
Xsh vdd vss oa_out sh shb shr shrb avg avg avg avg en vref sample_hold
XCload vref vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ 2 pF: the ADC reference buffer's input

* ---- static p1 levels through 1 kOhm
Vp1 p1s 0 {vdd}
Vp1b p1bs 0 0
Vp1e p1es 0 {vdd}
Vp1eb p1ebs 0 0
Vp2 p2s 0 0
Vp2b p2bs 0 {vdd}
Vsh shs 0 0
Vshb shbs 0 {vdd}
Vshr shrs 0 {vdd}
Vshrb shrbs 0 0
* ac 1 only names this source as the .noise input (input-referred noise is not used)
Vavg avgs 0 dc {vdd} ac 1
Rp1 p1s p1 1k
Rp1b p1bs p1b 1k
Rp1e p1es p1e 1k
Rp1eb p1ebs p1eb 1k
Rp2 p2s p2 1k
Rp2b p2bs p2b 1k
Rsh shs sh 1k
Rshb shbs shb 1k
Rshr shrs shr 1k
Rshrb shrbs shrb 1k
Ravg avgs avg 1k

.control
set num_threads=1
op
let out_dc = v(oa_out)
let x_dc = v(x)
let dvbe = (v(vbe1) - v(vbe2))*1e3
echo "out_dc_p1_v = $&out_dc"
echo "x_dc_p1_v = $&x_dc"
echo "dvbe_p1_mv = $&dvbe"
noise v(x,vbe1) vavg dec 20 1 1e9 1
set np = $curplot
setplot previous
write noise_p1_diff.raw all
setplot $np
let tot = onoise_total*1e6
echo "onoise_p1_diff_uv = $&tot"
noise v(x) vavg dec 20 1 1e9 1
set np = $curplot
setplot previous
write noise_p1_x.raw all
setplot $np
let tot = onoise_total*1e6
echo "onoise_p1_x_uv = $&tot"
noise v(q) vavg dec 20 1 1e9 1
set np = $curplot
setplot previous
write noise_p1_q.raw all
setplot $np
let tot = onoise_total*1e6
echo "onoise_p1_q_uv = $&tot"
.endc
.end
