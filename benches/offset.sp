offset: held-output shift of the SC amplifier for +-20 mV in series with the op-amp's + gate
* Three copies of the same chain in one transient, each with its own real bias_gen, ptat_core,
* sc_amp and sample_hold (with its 2 pF load), so that no copy loads another's vbe nodes:
*   copy 0: vcm = vbe1, copy p: vcm = vbe1 + 20 mV, copy n: vcm = vbe1 - 20 mV.
* The source sits between vbe1 and the sc_amp's vcm pin, which reaches the op-amp's + gate alone
* (DR-1): it acts as a 20 mV threshold shift of one input device. The plates sample vbe1 itself.
* Phases: PULSE sources through 1 kOhm, 2 ns edges, 200 kHz (period 5 us):
*   p1  high 0.02 .. 2.49 us     p1e high 0.02 .. 2.47 us (falls 20 ns before p1)
*   p2  high 2.51 .. 4.99 us     (20 ns of non-overlap on both edges)
*   sh  high 3.80 .. 4.90 us     (late part of p2, falls 90 ns before p2)
*   shr high 0.50 .. 2.00 us     (inside p1); avg low: the S/H tracks, its heaviest load on oa_out
* oa_out is read at the end of p2 (4.97 us into the cycle) in cycles 7 and 8; the eighth is
* reported. A copy whose reading moved by more than 0.1 mV from cycle 7 to cycle 8 is not settled,
* and voids shift_mv (prints 999).
* Figures: vref0_v, vrefp_v, vrefn_v, shift_mv = max |vref(+-20 mV) - vref0| in mV, settle_mv.
.param vdd=1.8
.include ../spice/bias_gen.spice
.include ../spice/ptat_core.spice
.include ../spice/opamp.spice
.include ../spice/sc_switches.spice
.include ../spice/cap_array.spice
.include ../spice/sc_amp.spice
.include ../spice/sample_hold.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven ens 0 {vdd}
Ren ens en 1k

* ---- phases (shared by the three copies: each gate load is three times one copy's)
Vp1 p1s 0 PULSE(0 {vdd} 20n 2n 2n 2.468u 5u)
Vp1b p1bs 0 PULSE({vdd} 0 20n 2n 2n 2.468u 5u)
Vp1e p1es 0 PULSE(0 {vdd} 20n 2n 2n 2.448u 5u)
Vp1eb p1ebs 0 PULSE({vdd} 0 20n 2n 2n 2.448u 5u)
Vp2 p2s 0 PULSE(0 {vdd} 2.51u 2n 2n 2.478u 5u)
Vp2b p2bs 0 PULSE({vdd} 0 2.51u 2n 2n 2.478u 5u)
Vsh shs 0 PULSE(0 {vdd} 3.8u 2n 2n 1.098u 5u)
Vshb shbs 0 PULSE({vdd} 0 3.8u 2n 2n 1.098u 5u)
Vshr shrs 0 PULSE(0 {vdd} 0.5u 2n 2n 1.498u 5u)
Vshrb shrbs 0 PULSE({vdd} 0 0.5u 2n 2n 1.498u 5u)
Vavg avgs 0 0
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

* ---- copy 0: no offset
Xbias0 vdd vss en pb0 nb0 ok0 bias_gen
Xcore0 vdd vss pb0 vbe1_0 vbe2_0 ptat_core
Vos0 vcm0 vbe1_0 dc 0
Xamp0 vdd vss vbe1_0 vbe2_0 vcm0 oa0 oa0 p1 p1b p1e p1eb p2 p2b nb0 sc_amp
* gear lines on avg (low): the whole Cs bank samples during sh, as in track mode
Xsh0 vdd vss oa0 sh shb shr shrb avg avg avg avg en vref0 sample_hold
XCl0 vref0 vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ 2 pF: the ADC reference buffer's input

* ---- copy p: +20 mV in series with the + gate
Xbiasp vdd vss en pbp nbp okp bias_gen
Xcorep vdd vss pbp vbe1_p vbe2_p ptat_core
Vosp vcmp vbe1_p dc 20m
Xampp vdd vss vbe1_p vbe2_p vcmp oap oap p1 p1b p1e p1eb p2 p2b nbp sc_amp
Xshp vdd vss oap sh shb shr shrb avg avg avg avg en vrefp sample_hold
XClp vrefp vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ 2 pF load

* ---- copy n: -20 mV in series with the + gate
Xbiasn vdd vss en pbn nbn okn bias_gen
Xcoren vdd vss pbn vbe1_n vbe2_n ptat_core
Vosn vcmn vbe1_n dc -20m
Xampn vdd vss vbe1_n vbe2_n vcmn oan oan p1 p1b p1e p1eb p2 p2b nbn sc_amp
Xshn vdd vss oan sh shb shr shrb avg avg avg avg en vrefn sample_hold
XCln vrefn vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ 2 pF load

.control
set num_threads=1
save v(oa0) v(oap) v(oan) v(vref0) v(vbe1_0) v(vbe2_0)
tran 5n 40u 0 20n
let v0 = 999
let vp = 999
let vn = 999
let v0a = -999
let vpa = -999
let vna = -999
meas tran v0 find v(oa0) at=39.97u
meas tran vp find v(oap) at=39.97u
meas tran vn find v(oan) at=39.97u
meas tran v0a find v(oa0) at=34.97u
meas tran vpa find v(oap) at=34.97u
meas tran vna find v(oan) at=34.97u
let dp = abs(vp - v0)
let dn = abs(vn - v0)
let shift = 1000*dp
if dn > dp
  let shift = 1000*dn
end
let s0 = abs(v0 - v0a)
let sp = abs(vp - vpa)
let sn = abs(vn - vna)
let settle = 1000*s0
if sp > s0
  let settle = 1000*sp
end
if 1000*sn > settle
  let settle = 1000*sn
end
if settle > 0.1
  let shift = 999
end
echo "vref0_v = $&v0"
echo "vrefp_v = $&vp"
echo "vrefn_v = $&vn"
echo "settle_mv = $&settle"
echo "shift_mv = $&shift"
.endc
.end
