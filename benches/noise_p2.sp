noise_p2: output noise of the SC amplifier held in the amplify state (p2), for the noise estimate
* One part of the noise estimate (batteryref/noise.py): ngspice has no periodic noise analysis, so
* the clocked amplifier is frozen in the p2 state by DC phase levels and .noise is run on it.
* State: p2 high (p2b low), p1, p1e low (p1b, p1eb high): Sfb open, plate A (C1) on vbe2, plate B
* (C2) on the output; the extra Miller capacitor Ccx is out.
* The amplifier is built here from its leaves (opamp, sc_switches, cap_array) wired exactly as
* spice/sc_amp.spice wires them (same instance lines, same nets), because ngspice cannot place an
* element on x, pa or pb inside a subcircuit: x, floating in p2, gets its DC point from the
* compensated resistors R1 (x to pa, across C1) and R2 (x to pb, across C2), R1 C1 = R2 C2, as in
* benches/stability.sp. With equal time constants the divider C2/(C1 + C2) is the same at every
* frequency, so the noise gains are those of the capacitors alone, down to 1 Hz. They are bench
* parts, not the design's, and noiseless (noisy=0). vcm is tied to vbe1 as at the top level
* (spice/batteryref.spice), whose wire loads are copied here.
* The real ptat_core drives vbe1 (vcm) and vbe2 (plate A); the real bias_gen, enabled, drives nb.
* Next stage: the real sample_hold with its 2 pF load, in averaging mode late in p2: sh high (Cs,
* 0.43 pF, on oa_out through S1, as when the held circuit samples), shr low (hold node apart).
* Prints: out_dc_p2_v (oa_out, must be well inside the rails), dvbe_p2_mv (the core runs),
* onoise_p2_uv (ngspice's integral of v(oa_out), 1 Hz to 1 GHz) and onoise_p2_cs_uv (the
* integral of v(xsh.cs, oa_out): the S/H switch's own kT/Cs, checked against the hand value).
* Writes noise_p2.raw and noise_p2_cs.raw (the noise1 plots: frequency, onoise_spectrum and each
* device's contribution).
.param vdd=1.8
* The leaf blocks come from the netlist that the run supplies ($SIGNOFF_NETLIST, or the leaf
* includes that batteryref.run writes); the deck includes none of its own, so that a drawn and
* extracted block is what it simulates. C1 and C2 (farads) are passed by noise.py, which reads
* them in that same netlist; the values below are defaults only.
.param c1=9.8e-12
.param c2=1.02e-12
.param r1=1e6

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

* ---- compensated DC path across C1 and C2 (bench parts, noiseless): R1 C1 = R2 C2
R1 x pa {r1} noisy=0
R2 x pb {r1*c1/c2} noisy=0

* ---- next stage: the sample-and-hold and its 2 pF load
* gear lines on avg (high): one Cs unit, the last gear (k = 1/16) that vn_uvrms judges
Xsh vdd vss oa_out sh shb shr shrb avg avg avg avg en vref sample_hold
XCload vref vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ 2 pF: the ADC reference buffer's input

* ---- static p2 levels (late in p2, sh high) through 1 kOhm
Vp1 p1s 0 0
Vp1b p1bs 0 {vdd}
Vp1e p1es 0 0
Vp1eb p1ebs 0 {vdd}
Vp2 p2s 0 {vdd}
Vp2b p2bs 0 0
Vsh shs 0 {vdd}
Vshb shbs 0 0
Vshr shrs 0 0
Vshrb shrbs 0 {vdd}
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
let dvbe = (v(vbe1) - v(vbe2))*1e3
echo "out_dc_p2_v = $&out_dc"
echo "dvbe_p2_mv = $&dvbe"
noise v(oa_out) vavg dec 20 1 1e9 1
set np = $curplot
setplot previous
write noise_p2.raw all
setplot $np
let tot = onoise_total*1e6
echo "onoise_p2_uv = $&tot"
noise v(xsh.cs,oa_out) vavg dec 20 1 1e9 1
set np = $curplot
setplot previous
write noise_p2_cs.raw all
setplot $np
let tot = onoise_total*1e6
echo "onoise_p2_cs_uv = $&tot"
.endc
.end
