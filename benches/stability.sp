stability: loop gain of the SC amplifier's op-amp loop by Tian's double injection, p2 and p1 states
* The loop is opened at the oa_out/fb join (the top level's only join of the two pins) by a 0 V
* source Vz (voltage injection) and a current source Iz into fb (current injection); both sides
* keep their loading, and the DC point is the closed loop's. Middlebrook's general feedback theorem:
*   Tv = -v(oa_out)/v(fb)            with Vz = 1, Iz = 0
*   Ti = i(Vz)/(1 - i(Vz))            with Vz = 0, Iz = 1 (i(Vz) flows fb -> oa_out through Vz)
*   T  = (Tv Ti - 1)/(Tv + Ti + 2)    the loop gain, positive at low frequency
* phase margin = 180 + phase(T) where |T| = 1.
* The amplifier is sc_amp itself, drawn and extracted where the sign-off hands its extraction. The
* compensated resistors R1 (x to pa, across C1) and R2 (x to pb, across C2), R1 C1 = R2 C2, reach
* its inner nets by their flattened names (xamp.x, xamp.pa, xamp.pb; the layout labels them) and
* give x a DC point in p2 without changing the loop's divider (DR-5); they are bench parts, not the
* design's. vcm is tied to vbe1 as at the top level.
* The real ptat_core drives vbe1 (vcm and plates) and vbe2; the real bias_gen drives nb.
* Next stage: the real sample_hold on oa_out with its 2 pF load on vref. In p2 it is held in track
* mode with sh high (Cs, the 1 pF hold capacitor and the 2 pF load all on oa_out through their
* switches): the heaviest amplify-phase loading. In p1 sh is low (shr high, avg low): the S/H is
* off oa_out, as it is in p1.
* States: amplify (p2, p2b, sh high; p1, p1e low); sample (p1, p1e high; p2 low). Phase levels are
* DC sources through 1 kOhm.
* The run is void unless oa_out sits at least 0.3 V from both rails and the loop gain at 1 Hz is
* at least 70 dB, in each state (DR-5); a void state prints pm_*_deg = -999.
* Figures: pm_amplify_deg, pm_sample_deg; the checks out_dc_amplify_v, out_dc_sample_v,
* lf_gain_amplify_db, lf_gain_sample_db; crossovers fc_amplify_mhz, fc_sample_mhz.
.param vdd=1.8
* amp = 1: amplify (p2) state; 0: sample (p1) state. The control block switches it.
.param amp=1
* C1 units in spice/cap_array.spice (gen_cap_array.py N1); C2 is 10 units.
.param n1=96
.param r1=1e6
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

Xbias vdd vss en pbias nb bias_ok bias_gen
Xcore vdd vss pbias vbe1 vbe2 ptat_core

* ---- the amplifier (vcm = vbe1)
Xamp vdd vss vbe1 vbe2 vbe1 oa_out fb p1 p1b p1e p1eb p2 p2b nb sc_amp

* ---- the break: voltage injection between oa_out (driver) and fb (load), current into fb
Vz fb oa_out dc 0 ac 0
Iz 0 fb dc 0 ac 0

* ---- compensated DC path across C1 and C2 (bench parts): R1 C1 = R2 C2
R1 xamp.x xamp.pa {r1}
R2 xamp.x xamp.pb {r1*n1/10}

* ---- next stage: the sample-and-hold and its 2 pF load
* gear lines on avg (low): the whole Cs bank samples during sh, as in track mode
Xsh vdd vss oa_out sh shb shr shrb avg avg avg avg en vref sample_hold
XCload vref vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ 2 pF: the ADC reference buffer's input

* ---- static phase levels through 1 kOhm
Vp1 p1s 0 {vdd*(1-amp)}
Vp1b p1bs 0 {vdd*amp}
Vp1e p1es 0 {vdd*(1-amp)}
Vp1eb p1ebs 0 {vdd*amp}
Vp2 p2s 0 {vdd*amp}
Vp2b p2bs 0 {vdd*(1-amp)}
Vsh shs 0 {vdd*amp}
Vshb shbs 0 {vdd*(1-amp)}
Vshr shrs 0 {vdd*(1-amp)}
Vshrb shrbs 0 {vdd*amp}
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

.control
set num_threads=1
foreach k 1 0
  set st = amplify
  if $k = 0
    set st = sample
    alterparam amp=0
    reset
  end
  op
  set po = $curplot
  let out_dc = v(oa_out)
  let rail_hi = v(vdd) - 0.3
  * voltage injection
  alter @vz[acmag]=1
  alter @iz[acmag]=0
  ac dec 40 1 1e9
  set pv = $curplot
  let tv = -v(oa_out)/v(fb)
  * current injection
  alter @vz[acmag]=0
  alter @iz[acmag]=1
  ac dec 40 1 1e9
  let ti = i(vz)/(1 - i(vz))
  let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let lfg = -999
  let fc = -999
  let phc = -999
  meas ac lfg find tdb at=1
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph when tdb=0 fall=1
  let pm = 180 + phc
  if fc < 0
    let pm = -999
  end
  * void unless the DC point is sound (DR-5)
  let out_dc = {$po}.out_dc
  let rhi = {$po}.rail_hi
  if out_dc < 0.3
    let pm = -999
  end
  if out_dc > rhi
    let pm = -999
  end
  if lfg < 70
    let pm = -999
  end
  let fcm = fc/1e6
  echo "out_dc_{$st}_v = $&out_dc"
  echo "lf_gain_{$st}_db = $&lfg"
  echo "fc_{$st}_mhz = $&fcm"
  echo "pm_{$st}_deg = $&pm"
end
.endc
.end
