# Design notes: failures met, their causes and fixes

One line set a failure: symptom / cause / fix. Figures are schematic (hand-written SPICE blocks,
ngspice 45, the kit's combined models), from hand runs of the named bench (passives nominal) on
2026-12-24, or on 2026-12-25 for the last four notes, unless a sign-off run is named.

## Bias (bias_gen, ptat_core)
- Beta-multiplier current +31 % at the fast corner (1.31 uA) and 0.81 uA at slow, outside DR-11's
  25 % window / a plain beta multiplier is PTAT (I ~ dVGS/R) and 1/R follows the poly corner /
  a triode nfet (about half the degeneration) in series with the res_high_po resistor gives the
  degeneration a positive TC: 0.92 / 0.99 / 1.05 uA at slow / tt / fast (startup bench).
- With the triode's gate at vdd the current moved 17 % between 1.7 and 1.98 V / gate on vdd /
  gate on two stacked nb-type diodes fed I/2 (about 1.4 V): 1 % per 0.1 V at tt.
- Enable took 6.9 us at tt (row: 5 us) / the start-up injector ran from pb into nb, raising nb and
  turning its own sense node off / inject from pb to vss: 1.25 us.
- Slow-corner current crept 1 % over 100 us, then jumped 4 % / numerical drift of the trapezoidal
  rule at reltol 1e-3, not the circuit (the operating point gives the final value) / gear
  integration in the benches, and reltol 1e-4 in the sign-off options.
- Supply detector first tripped at 1.50 V (tt), 1.39 V (fast) / its resistor too short / 6 x 550 um
  of res_high_po: 1.58 / 1.63 / 1.47 V at tt / slow / fast on a 1 ms ramp.
- A bias_ok "rise" was read at t = 1 us with the injector disabled / near vdd = 0 both bias_ok and
  vdd/2 are about 0 / the startup bench raises its threshold by 0.3 V while vdd is under 0.8 V.
- Box TC 62.4 / 58.3 / 66.9 ppm/C at tt / slow / fast (limit 75; DR-18: too little margin for
  layout) with r = 9.6 chosen to keep VREF under 1.25 V (zero TC sat at r = 9.99, 1.263 V) /
  the half-triode degeneration (poly 48 kOhm, XMT l=3.5) over-cancelled the multiplier's PTAT
  rise: the bias current fell 14 % from -20 to 85 C (0.996 -> 0.859 uA at tt, x ~ -0.4 in
  I ~ T^x), and the zero-TC VREF sits at EG + (XTI - x) VT / poly 68 kOhm and XMT l=1.75 (the
  triode now about a quarter of the degeneration, 24 of 94 mV at tt 27 C): the current is flat
  over temperature (0.99 / 1.01 / 1.01 uA at -20 / 27 / 85 C, tt), r stays 9.6 (N1 = 96).
  Chosen on a DC proxy (bias_gen + ptat_core, corner passives, VBE1 + r dVBE swept -20 to 85 C;
  it gave 63.2 / 61.2 / 67.4 ppm/C for the old bias, within 3 ppm/C of the tc bench): poly/XMT-L
  splits 72/1.75, 84/1.0, 96/0.5 gave 31, 20, 16 ppm/C at N1 = 96, with the slow-corner current
  falling to 0.83, 0.78, 0.72 uA (DR-11's window ends at 0.75); 68/1.75 keeps the slow-corner
  current where it was (0.885 uA), so the op-amp's slowest corner does not move.
  Tc bench (sign-off header and netlist, corner passives): 28.8 / 28.4 / 29.8 ppm/C at tt / slow
  / fast (was 62.4 / 58.3 / 66.9), VREF(T) peaking near 15 C, spread 3.7 / 3.7 / 3.9 mV; held
  residue -0.008 to -0.031 mV at every temperature. (`signoff sim ... tc` hit its 30-minute
  time-out on a loaded machine after four or five of the seven temperatures; the rest ran through
  batteryref.tc's held_at with the sign-off's header and netlist of the same run.)
  Startup bench (signoff sim): bias 1.012 / 0.885 / 1.163 uA at tt / slow / fast (was 0.940 /
  0.881 / 0.976), bias_us 1.24 / 1.24 / 1.26 us. Held bench: VREF 1.2427 / 1.2424 / 1.2381 V,
  idd 46.9 uA at tt (was 43.8), residue -0.017 / -0.008 / -0.031 mV. Stability: pm_amplify 78.2 /
  85.0 / 73.6 deg, pm_sample 83.5 / 89.4 / 78.9 deg. Offset shift 0.042 / 0.008 / 0.189 mV. Noise
  (tt, 85 C) 249.4 uVrms (was 252.8). Mismatch (signoff sim held, tt, 30
  samples): vref_sigma 3.08 mV (was 3.16), samples 1.2383 to 1.2514 V, idd 40.7 to 56.1 uA; a DC
  proxy (bias_gen + ptat_core at tt_mm, VBE1 + 9.6 dVBE, 40 seeds each) gave 2.68 mV against
  2.89 mV for the old bias, bias current sigma 8.0 against 9.3 %.
  These runs used the earlier supply detector (bias_ok from ir against I/3), whose trip followed
  the multiplier current; that detector was replaced the same day (section Supply monitor).
## Switched-capacitor amplifier (opamp, sc_switches, cap_array, sc_amp)
- A0 92 dB left the p2 loop near DR-5's 70 dB void limit / stage-2 gds (L=4 NMOS, L=2 PMOS load at
  1.25 V) / NMOS cascode over the second stage and W=8 L=4 PMOS units: A0 110 dB, p2
  low-frequency loop gain 82 dB at tt, slow and fast.
- p1 phase margin 47 deg at tt / the nulling resistor was sized on "1 kOhm per square", but
  res_high_po_0p35 measures about 0.95 kOhm plus 1.0 kOhm per um of length, and the p1 crossover
  sat near the second pole under the 11 pF p1 load / Rz L=4 (about 5 kOhm), p1 capacitor 6.5 pF
  with its own 7 kOhm zero resistor: 78 to 87 deg with the real core.
- Stability bench gave out at 0.21 V at the fast corner and a dead loop with the real bias / the
  bench named plate B "pb", the core's PMOS bias net, so the mirror gate joined the feedback path /
  plate B renamed in the bench.
- The sample-state run repeated the amplify-state figures / ngspice's `if $st eq sample` compared
  strings as false with no error / loop over numbers and set the name inside.
- A rail check was silently skipped ("vector ... is not available") / `{$po}.vec` expands in `let`
  but not in an `if` condition / copy it to a plain vector first; each void condition then forced
  by hand to check that it voids.
- Switch comments claimed 0.5 kOhm for Sfb at slow / the estimate ignored body effect at a 0.8 V
  source and -20 C / measured 3.2 kOhm at slow; its pole with 11 pF is near 6 MHz, beyond the p1
  crossover, so the size stays; comments now carry the measured values.
- Zero TC of VREF needs r = 9.99, where VREF is 1.263 V at 25 C, above the 1.25 V typical window /
  the kit's pnp and this core (VBE1 slope -1.83 mV/C) / r = 9.6 (96 C1 units): VREF 1.2416 V at tt,
  ideal box TC about 59 ppm/C; the 40 ppm/C stretch is out of reach inside the window (DR-6).

## Phases and sequencer (phase_gen, seq_switch, sequencer)
- p1 never rose / the always-on transmission gates were written with the kit's pin order wrong
  (d g s b) / fixed the order.
- p1e rose 0.65 ns before p1 and complements switched 1 to 2 ns early / p1 and p2 also drove the
  delay stages and timers / internal copies feed them; only the delay PMOS is long.
- Rising outputs late by 1 ns / driver PMOS at twice the NMOS width / four times: skew within
  0.35 ns at all three corners.
- shr lasted 0.17 us / two trip points on one ramp were only 0.27 V apart (a high-trip inverter
  cannot trip above vdd - |Vtp|) / shr starts with p1, gated by a latch that the first sh sets, and
  ends at the low trip of one nb-discharged ramp.
- sh ended 88 ns before p2, not 140 / res_high_po_0p35 is about 1 kOhm per um of length, not per
  square / L = 120 um with 0.98 pF: 140 ns tt, 134 fast, 156 slow.
- vdd_seq read 1.8 V with the header off / nothing loaded the domain, so the operating point left
  it at vdd / the benches load vdd_seq with a 10 MOhm stand-in for the sequencer's cells.
- A hand wrapper that .includes a bench failed or hung (its title line became an element) / an
  included file has no title line / batteryref.run drops a bench's first line when it assembles
  a deck, as the sign-off tool does.
- `{vdd/2}` in .control: "vector vdd is not available"; `<` in `let` silently failed / .param is
  not visible to the control language, and `<` is a redirection there / `let vh = mean(v(vdd))/2`
  after the run; `lt` in `if` blocks.

## Whole circuit
- Noise estimate 303.8 uVrms at 85 C against the 300 limit (noise bench, tt) / the p1 sampled term
  (op-amp noise in the unity-gain p1 loop, times 1 + r) dominates, and the S/H averaged with
  k = 1/8 divides it only by 3.9 / k = 1/16 (Cs 0.2 pF): 198.9 / 220.8 uVrms at 27 / 85 C.
- The amplify phase settled with a 0.32 us time constant: oa_out was still 9.8 mV short when the
  S/H joined it at sh's rise (1.2 us into p2), so in track mode vref dipped 7.4 mV every cycle
  (ripple_track_mv, held bench, tt), and the output still moved 0.73 mV over the last 0.5 us of p2
  (residue_mv) / the p2 loop itself was slow (Cc = 1.1 pF: GBW 7 MHz, closed-loop tau 0.26 us),
  and vbe2's 30 pF decoupling made Q2's 1/gm times (decap + C1) a 0.3 to 0.4 us tail after C1
  dumped 0.5 pC into vbe2 at each p2 start; SA2 (4.4 kOhm at slow) sat in C1's return path too /
  Cc = 0.3 pF (GBW about 30 MHz), SA2 W=8, and no decoupling on vbe2, which is not in the p1 loop
  (the plan's 25 pF on vbe2 is dropped for this reason; vbe1 keeps 30 pF): ripple_track_mv 0.44,
  residue -0.22 mV at tt; pm_amplify 85 / 79 / 74 deg at slow / tt / fast.
- The faster op-amp with vbe2's decoupling kept failed pm_amplify (51 deg at tt, 46 at fast) /
  Q2's 1/gm with that decoupling and C1 is a pole-zero pair near 1 MHz in the feedback path /
  the op-amp change landed together with the decoupling's removal.
- After that the held output still moved -0.2 to -0.29 mV late in p2 / the sh and shr timers in
  phase_gen switched an nb-gated NMOS on and off, its drain swinging by over 1 V: nb jumped +1.4 mV
  at p2's start and fell -0.3 mV when the sh ramp bottomed out, pb followed through the
  beta-multiplier loop, and vbe2 and oa_out with it / nb is mirrored once into an always-on branch
  with a local PMOS diode, and the timers are PMOS copies of that diode charging their ramps: residue
  -0.017 / -0.010 / -0.021 mV at tt / slow / fast, nb's ripple 5.9 -> 0.08 mV (phases bench).
- The faster p2 loop widened the p2 noise band (.noise at oa_out in p2: 478 -> 661 uV a sample at
  tt) / settling bought with bandwidth / accepted: the averaging S/H (k = 1/16) keeps the held
  estimate inside 300 uVrms (noise bench).
- Held VREF 4 to 5 mV low while the supply ramped in 300 us (15 mV in 100 us), with ready already
  high, and the averaging S/H pulling it back over 60 us (wake ramp300: lead -52.7 us) / the input
  pair's n-well on vdd coupled about 0.36 pF of back-gate charge into the floating summing node x
  in every p2, which C2 returned to the output / the pair sits in a well of its own tied to its
  tail: ramp300 lead +18.6 us, ramp1000 +28.6 us (wake, tt). What remains (about 0.065 mV per kV/s)
  comes from the op-amp's bias rising 21 %/V with vdd; a supply-independent bias would remove it.
- A noise term read 40 % high (the p1 sample through v(x, vbe1)) / what freezes when Sfb opens is
  C1 (x - pa) + C2 (x - pb): the plate switches' noise moves pa and pb with x inside the loop / the
  noise bench probes that charge (a noiseless behavioural probe in the noise deck only).
- .noise aborted: "input source has no AC value" / ngspice wants an AC value on the named input
  source even when only output noise is used / `ac 1` on a DC level source of the noise decks.
- The whole sign-off ran over 50 minutes and had not finished (its wake benches at three corners
  each ran four ngspice at once on a machine the sign-off already filled, load about 24) / the
  1 ms supply ramp is 1090 us of whole-circuit transient at a 5 ns largest step (15 minutes at tt
  alone), reltol = 1e-4 was set for every run, and the wake and tc scripts ran four workers each
  behind the sign-off's back / the wake deck's largest step is 20 ns (cold and ramp1000 at tt: the
  same finals within 3 uV and times within 10 ns, half the run time; the held deck keeps 5 ns,
  whose residue moved at 20 ns), reltol is the default (hand runs at the default agreed within
  0.01 mV), wake and tc run two workers each and wake starts its longest cases first.
- The wake and tc benches at slow and fast ran at 1.8 V, not at the corner's 1.7 and 1.98 V (seen in
  the fast corner's 1 ms ramp, whose vdd stopped at 1.800 V) / batteryref.run put the corner's
  header before the bench, and the bench's own `.param vdd=1.8` came later and won (ngspice keeps
  the last .param, even for expressions written between the two) / write_deck states the header's
  .param and .temp lines again after the bench, before a case's own overrides. The deck benches that
  the sign-off runs itself (held, offset, stability, startup, sleep) were not affected.
- At fast, on the 300 us and 1 ms ramps, ready rose 6 and 118 us before VREF was within 0.1 % of its
  final value (sign-off run `signoff run signoff/batteryref.toml`, 2026-12-25, before the cascode;
  its fast corner stopped at 1.8 V by the bench error of the note above) / VREF followed the
  supply by about 3 mV/V (DC: VBE1 moves with the bias current, which rose 8 to 12 %/V), and the supply detector trips at
  1.47 V at fast: at ready, VREF was still 1.5 to 2 mV below its final value, and the averaging
  S/H lagged the moving VREF further / an NMOS cascode on the multiplier's K side (bias_gen XMNC,
  gate from a weak diode fed by a pb unit): DC supply error of VREF from 1.7 to 1.98 V 0.07 / 0.16 /
  0.16 mV at fast / tt / slow (0.67 / 0.74 / 0.74 before), 0.3 / 0.7 / 1.3 mV from 1.5 V (1.3 / 1.8
  / 2.4 before); a PMOS cascode on MPA as well gained under 0.1 mV more and was left out.
  The detector now trips at 1.55 / 1.60 / 1.44 V (startup bench). Fast, 1 ms ramp, after it: lead
  -117.6 -> -6.4 us, ramp300 -6.1 -> +8.6 us (hand run, passives nominal; the first figures
  are at 1.8 V, the second at 1.98 V, so they are not a like-for-like comparison). What is left: held VREF at
  fast is 0.70 mV lower at 1.6 V than at 1.98 V in a static run (held bench, --param vdd=1.6), of
  which the bias and core give about 0.3 mV (core_dc bench, VBE1 + 9.6 dVBE) and the amplifier,
  switches and S/H the rest, not yet isolated (charge injection, which scales with the gate swing,
  is the first suspect); with the track-mode ripple (0.6 mV) the whole VREF
  waveform leaves the 0.1 % band for one to two cycles after ready. Still open (signoff/pending).
- With the corner's own passives (sign-off run, fast: ff, 1.98 V, 85 C, passives low) the 1 ms ramp
  is much worse than the hand run with nominal passives: lead -158.1 us, settle 49.5 us; ramp300
  lead -6.2 us, ramp100 -1.3 us / read from the waveform (docs/wake.png): ready and avg rise at vdd
  1.51 V, where VREF in track mode is 2.6 mV low; the averaging S/H (k = 1/16, about 80 us) then
  carries that deficit for over 100 us while vdd rises; a static held run at fast gives only 0.44 mV
  between 1.7 and 1.98 V (signoff sim held --corner fast --at vdd=1.7,1.98) / not fixed yet: the
  supply detector spreads 1.44 to 1.60 V over the corners, so it cannot simply be raised at fast
  without holding the slow corner in reset at 1.7 V; a detector with less spread is the next attempt.
- The held output dipped by 0.22 mV (tt) for the 0.6 us of every share in averaging mode
  (ripple_avg_mv 0.27 / 0.37 at tt / fast, DR-17) / the share switch's lvt PMOS half, larger than
  its NMOS half, took its channel charge from the joined Cs and hold node while on and gave it back
  at turn-off / half-size dummies on both sides of the share switch, gated in antiphase (and on the
  floating side of the sample and track switches): the settled step during the share is under 0.01
  mV at tt, slow and fast from the first averaging cycle on, under 0.03 mV in the first two at slow
  (held bench, `signoff sim signoff/batteryref.toml held --corner C --samples 0`) (runs of
  2026-12-25, schematic).
- With the first dummies the held output rose 0.36 mV for a few ns at the end of each share (held
  bench, tt) / the dummies' gates were the complements of the switch's from one inverter chain, so
  at each edge the switch of one polarity and the dummy of the other moved first, and their charges
  added for an inverter delay / each complementary pair comes from one NAND through two equal stages
  (an always-on transmission gate and an inverter against two inverters). What is left is a spike
  shorter than 0.1 ns at each share edge, from tens of ps between the two edges: ripple_avg_mv 0.25
  / 0.20 / 0.31 mV at tt / slow / fast counts it. Slower drivers do not help: L = 0.5 made the spike
  larger (0.42 / 0.53 mV at tt / fast), and L = 2 split S3's charge by the capacitances on its two
  sides, which the dummies cannot follow (-86 uV a share at tt, S/H alone with ideal phases). Not
  fixed (runs of 2026-12-25, schematic).
- A dummy of half the width (W 0.42 against 0.84) left +12 to +22 uV while sharing and -17 uV a
  share after it (S/H alone with ideal phases, tt) / a narrower device has another threshold, so it
  is not half of the switch / each switch half is two unit devices in parallel and each dummy one
  unit: -2 to -3 uV and -3.7 uV (runs of 2026-12-25, schematic).
- The sampling switch's dummy left -0.32 mV on one Cs unit (S/H alone, tt; +2.1 mV without the
  dummy), so the held value would move by that as the gears drop the bank / with the phase
  generator's edges of a few ns, S1's channel charge drains mostly into the driven oa_out (44 % of
  it reached Cs), and the half-size dummy took back more / two local inverters on sh and on shb give
  S1 edges of about 0.1 ns, which split the charge evenly: -4 / -5 / -6 uV on one unit at tt / slow
  / fast (runs of 2026-12-25, schematic).
- Ready was raised over one track-mode sample, 1.2 to 1.3 mV rms (DR-13) / the S/H tracked up to
  count 8 and then averaged with k = 1/16 alone / a bank of 15 Cs units, dropped in gears by the
  sequencer (k = 1/2, 1/4 twice, 1/8.4 four times, then 1/16), and averaging from count 3, on the
  second sample, the first that is within 0.1 % at every corner (sample 1 is -1.4 mV at slow): noise
  at ready 592 / 665 uVrms at 27 / 85 C, under 300 uVrms after 17 / 21 averaging cycles (noise
  bench, `python3 -m batteryref.noise --corner tt [--temp 85]`), the steady figure unchanged (227.6
  / 252.8 uVrms). The bank loads oa_out during sh: pm_amplify 71.2 / 78.7 / 65.7 deg at tt / slow /
  fast (stability bench), and the first track sample is 4 mV low at tt (runs of 2026-12-25,
  schematic).
- The disabled current rose from 74.6 to 222 nA at fast (sleep bench, `signoff sim
  signoff/batteryref.toml sleep --corner fast --samples 0`; limit 200) once the S/H had its new
  drivers / the S/H's logic is powered while disabled, and each L = 0.15 standard pfet leaks
  nanoamps at ff 85 C; the S/H's six gates of before were nearly all of the 74.6 nA / hvt PMOS in
  every gate of the S/H: 1.5 nA. L = 0.5 gates also gave 1.0 nA but a larger spike (see above) (runs
  of 2026-12-25, schematic).

## Supply monitor (bias_gen's coarse detector, supply_mon)
Figures are schematic, from hand runs on 2026-12-25 with passives nominal: the 1 ms ramp of
bias_gen and ptat_core alone (the startup bench's case (b) stretched to 1 ms), and the detector
bench (`python -m batteryref.sim detector --corner C`).
- bias_ok was high at vdd 1.07 to 1.23 V (tt), 1.17 to 1.32 V (slow) and 0.94 to 1.11 V (fast) on a
  1 ms ramp, then low again up to the real trip near 1.5 V; in the whole circuit ready then pulsed
  over a dead VREF (DR-22) / below about 1.4 V the multiplier is held by its pb diode's headroom
  (VSG about 1.15 V at 1 uA), so its current I was 0.26 uA at 1.1 V (tt) while ir was 0.16 uA:
  ir > I/3 passed vdd_ok and I/4 > ir/3 passed i_ok. Any ratio of two currents passes somewhere
  when both shrink together, and the ok side of vdd_ok was the NMOS one, which still conducts at
  low supply / vdd_ok now compares a PMOS copy of irp = (vdd - VSG)/RP, from a pb-type diode,
  with an NMOS copy of ir/3, so that its ok side needs a PMOS's full headroom; RP is the same
  resistor as RD, so the trip depends on thresholds only: 1.22 / 1.36 / 1.05 V at tt / slow /
  fast, and bias_ok stays low below it on the 1 ms ramp at all three corners (one 14 us blip at
  vdd 0.63 V at tt, where no logic on the rail switches). The precise trip is supply_mon's.
- The first supply_mon decided at random on the staircase (ok at 60 mV below the trip, not-ok at
  75 mV above) / three faults in turn: the evaluation clock had one inversion too many, so the
  comparator evaluated all the time except in its window; the tap's 252 kOhm and 0.2 pF took
  150 mV of kickback while oa_out, driven stiffly, took little, an offset of 25 to 50 mV (also
  found by the review of the change); and a StrongARM with a strong tail decided within one
  4.8 ns simulator step, so the step, not the inputs, chose the result / one inversion removed;
  oa_out reaches the comparator through the same 251 kOhm and 1 pF as vdiv, so the kick is
  common-mode; a weak tail (W 0.42 L 8) stretches the decision to about 30 ns.
- The comparator still held 15 to 30 mV of offset that changed sign with each decision (it chattered
  on the way down) / the SR latch hung straight on outn and outp loaded them by its own state /
  each output drives one equal inverter, and a decision counts only while the other output is
  back high (both dip together before the latch regenerates, which had pulsed mon_ok low for
  20 ns): trips 1.660 V up and 1.620 V down at tt with oa_out at 1.24 V, clean.

- The comparator's result flipped at the end of its window and cleared ok: at ff, 85 C, 1.7 V in the
  held deck (crossings) and at 1.98 V and 1.54 V in the supply bench at fast (ok set at 1.54 V, 80 mV
  below the trip) / after regeneration the weak tail holds the latch only loosely, and the edges at
  p2's fall overturned it within one simulator step; ok and okb, with gate loads only, also
  swapped in one 9 ns step with neither set nor clear active / a decision is taken only between
  about 45 and 70 ns into the window (lateb from a second slow inverter, stop from a third), and
  ok and okb carry their 10 fF of wire load: the supply bench at fast then makes every one of its
  34 decisions right (`signoff`-style hand run with internals saved), and the detector bench gives
  1.660 V up at tt, slow and fast and 1.620 / 1.624 / 1.620 V down (before the stop signal was added).
- In the disable cases ready fell 1.3 ns after vref's clamp had pulled VREF out of its band
  (dis_p1 at fast: ready_invalid 1.33 ns, `python -m batteryref.wake --corner fast`) / the clamp
  hung on en_sync's first inverter while ready is four gates from en_sync / the clamp's gate rises
  through a slow inverter, about 20 ns after en_sync falls.
- The wake bench gave the clkhalt case a ready time of 190.7 us (wake_ready limit 40 us) / time
  zero was en's rise, while ready is counted anew from the clock's restart / time zero of a case
  is the later of en's last rise and a stopped clock's restart.
- The supply bench found two levels of seven / its steps were found by the difference between
  samples, and a 50 mV step over 1 us at a 10 ns step moves 0.5 mV a sample / levels are grouped by
  the supply at the end of each hold phase.

- A clean-clone CI run was on course to pass two hours: held decks took 10 to 12 minutes each with
  eight at once, and the tc bench had hit its 30-minute time-out in a hand sign-off run / the
  supply monitor adds about 40 % to every whole-circuit step (held, 30 us at tt: 267 s with it, 193
  s without, one run each at the same load), and the new benches (supply, detector with 30
  samples at two corners, three new wake cases) add their own / the held deck's largest step is 20
  ns, as the wake deck's (held at fast, 5 and 20 ns: VREF 1.2378 V both, fixed point within 0.01 mV,
  residue -0.0295 and -0.0291 mV, 7.1 and 5.9 minutes), the detector's staircase spans 1.60 to 1.70
  V in 5 mV steps, later 10 mV (trips unchanged: 1.660 and 1.620 V at tt with 5 mV, at slow with
  10 mV), and wake and tc run four decks at a
  time with time-outs of 110 and 60 minutes. That still left about two hours by a count of the
  sign-off's queue / the whole-circuit decks solve with KLU (held, 30 us at tt: 3.7 against 4.7
  minutes, VREF within 0.01 mV), the wake cases are cut to a few cycles after the averaging's last
  gear, and tc reads five temperatures (-20, 15, 27, 55, 85 C: the ends, the peak of VREF(T) near
  15 C and two between; the box TC has over 40 ppm/C of margin). A clean-clone CI run of that state
  then had the three wake benches (twelve decks) and the three tc benches running together at a
  load of 26 on 8 cores: after 24 minutes no wake deck had finished, and the 1 ms ramps were on
  course for the 110-minute time-out / the whole-circuit decks are too slow for eleven wake cases at
  three corners in CI / the ramps keep their rate (vdd / t_ramp) from 0.9 V up and rise to 0.9 V in
  10 us, where no block can run (the DR-22 pulse was at 1.05 V and up), and end 80 us after vdd
  reaches its level; the wake deck's largest step is 40 ns. Neither change was compared with the
  earlier deck; ramp100 at fast on it (`python -m batteryref.wake --corner fast --case ramp100`,
  looked at over the whole run): settle 5.9 us, ready 29.6 us, lead +23.7 us, no instant of ready
  over an invalid VREF, 7.6 minutes. No whole CI run of this state finished before this stop.

- On the detector's staircase, 4 of 30 mismatch samples at slow (2, 12, 13, 25) made two edges of
  mon_ok where one was due, so monitor_trip_up scored 999 V (whole CI run, raw files read back) /
  in each, the ok/okb latch flipped within one time step of 3.5 to 5 ns, 27 to 40 ns into a
  window, with set and clear both low and no input moving. Rerun with the latch's nodes saved
  (sample 2 and 25 at slow, the CI's own decks), the flip came as the delayed strobe's slow ramp
  crossed its restoring inverter; the next capture window then set the true result, which gave the
  second edge. The same design also let a regenerated StrongARM flip late in its window (section
  Crossings). A first mend with a strong tail, strobed near clk's fall, and an SR latch behind it
  still lost the first decision in the held deck at tt: the regenerated latch, held for 140 ns
  through 20 ns steps, flipped at 117 ns with no input moving (ready 38.7 us, against 33.7 us) /
  the decision is taken in a few ns right after clk's fall, where the simulator's steps are
  short, and nothing bistable holds it. The StrongARM has a strong tail (W 1, L 0.5) and decides
  about 4 ns after clk falls. The first decision pulls the dynamic node doneb low, which ends ev
  at once. Each decision writes the dynamic node dec, and okb takes not dec through a clocked
  inverter while p1 is high and holds it in p2, so ok and the tap change once, at p1's rise. The
  slow strobe delay and the self-timed capture chain are gone. Detector at slow and at fast, 30
  samples each (`signoff sim signoff/batteryref.toml detector --corner slow --samples 30 -j 2
  --out build/so_det_slow`, and fast): every sample makes 2 edges, trip up 1.66 to 1.67 V at slow and
  1.65 to 1.67 V at fast (worst 1.67 V), trip down 1.61 to 1.62 V at both. Held deck at tt (`python -m
  batteryref.sim held --corner tt`): vref_v 1.24234 V (was 1.24235 V), ready 33.70 us, idd
  48.48 uA (was 48.65 uA). Supply bench at slow (`signoff sim signoff/batteryref.toml supply
  --corner slow`): margin 17.25 mV (was 16.2 mV), mon_ok low from 1.600 V down. Sleep bench at
  fast (`signoff sim signoff/batteryref.toml sleep --corner fast`): 5.48 nA (was 4.36 nA); the
  rise is not traced, and the likeliest part is the extra gate load on clkn, which still toggles
  while the part is disabled.
- The monitor cost the simulator much less than its window's share of time points suggested.
  The held deck cut to 20 us at tt, with `rusage all` after the run, took 4095 accepted and 1393
  rejected time points and 20276 Newton iterations before this change, and 3708, 1214 and 17895
  after. The same deck with the comparator and its logic removed (ok tied to act) took 3457,
  1078 and 16557, so the comparator's own share fell from 638 to 251 points and from 3719 to 1338
  iterations. Most of the points near clk's fall and p2's fall belong to the rest of the circuit.
  The detector bench at tt went from 9730 accepted, 1359 rejected and 35935 iterations to 8913,
  755 and 27920.

## Crossings (make crossings)
Figures are schematic, from `make crossings` on 2026-12-25 (doc/crossings.md) and hand reruns of
its held deck with more nodes saved.
- At ff, 85 C, 1.7 V (passives nominal) ready never rose in the held bench: mon_ok was cleared at
  3 of 11 decisions although vdiv stood 64 mV above oaf, and each clear reset the sequencer / in
  each bad window supply_mon's regenerated StrongARM latch flipped (outn 0 to 1.2 V) within one
  time step that followed a 5 ns step (the held deck's maximum), 8 ns before the window's end,
  with no input, supply or clock moving; the same deck run to 30 us with a 1 ns maximum step kept
  mon_ok high from the first decision, so the flip is most likely the simulator's / the latch's
  decision is now captured only between about 45 and 70 ns into the window (section Supply
  monitor); the held deck at ff, 85 C, 1.7 V rerun on that design (`python -m batteryref.crossings
  --bench held --crossing ff_85c_1p7v`): ready 33.7 us, VREF 1.2373 V. The other crossings in
  doc/crossings.md were run on the design before that change and before the S/H's final gear bank.
- The CI run of that state did not finish in its two hours / with KLU, the wake deck in its
  disabled state took 46 Newton iterations a time point (cold at fast: 3 us in 9 minutes; hand run,
  `rusage all`): its supply, clock and en are behavioural sources that follow the supply, and the
  same deck with a plain supply source, or without KLU, takes 2 a point; the held and supply decks,
  which solve with KLU, ran at their usual speed / the wake deck solves with Sparse. It also runs at
  a truncation tolerance of 7 (`set xtrtol=7`), SPICE's default, which ngspice lowers to 1 when
  XSPICE parts (the sequencer's co-simulation) are in: cold at fast gave ready 35.704 us at 1, 3 and
  7, finals 1.23758 / 1.23753 / 1.23724 V and settle 12.5 / 7.7 / 7.7 us (one cycle: VREF's step
  into the band lies within a few tens of uV of its edge), in 5.7 / 4.7 / 3.2 minutes. At 7, ramp100
  and dis_p1 at fast gave no instant of ready over an invalid VREF (ready 29.6 and 28.5 us). The
  held, tc and supply decks stay at 1, where the held VREF moved by 0.13 mV at tt and 0.33 mV at
  fast at 7 (3: within 0.02 mV of 1 at tt). Ramp cases end 30 us after vdd arrives or 75 us after
  their time zero, whichever is later.
- The whole CI run of that state (clean clone, empty HOME, 8 cores) finished in 81 minutes and
  failed: the wake command stopped on its clkhalt case at every corner with "time reversal ... in
  Icarus Shim VPI" near 59 us, where the clock watchdog's reset reaches the sequencer; the supply
  bench was refused because its row gave no reason for a deck that sets its own supply; and 4 of
  the 30 mismatch samples of the detector at slow toggled mon_ok twice (below). Read from the raw
  files of the ten wake cases that did run, the truncation tolerance of 7 had also let ready fall
  with vdd and en steady (tt cold at 83.6 us, tt ramp100, slow park, step and clkstop); tt cold and
  clkhalt by hand at 1 show neither (cold: settle 12.1 us, ready 35.7 us, ready high to the end) /
  not traced; the likeliest cause is that steps long enough at 7 overturn supply_mon's latch, as
  met before its capture window, and cross the reset's edge in a step that the solver shortens
  after the co-simulation has passed it to Icarus / not mended yet: the wake deck is to go back to a tolerance of 1, which
  needs CI time found elsewhere (the wake rows are pending). The supply row now states its reason.
- In dis_p2 (en falls inside p2) ready is still high 1.29 ns after VREF leaves its band (tt,
  tolerance 1, `batteryref.wake`'s case by hand; 1.2 to 1.5 ns at the three corners in the CI run)
  / not traced: the clamp closes about 20 ns after en_sync, so another path moves VREF first,
  while ready waits for the sequencer's reset / not mended yet: ready is to fall on en itself
  (pending).
- Four mismatch samples of the detector at slow (2, 12, 13, 25) toggled mon_ok twice on the 1.60 to
  1.70 V staircase (scored 999 V); the other 56 of the two corners trip at 1.65 to 1.67 V / not
  traced; the 40 mV of hysteresis may not cover the comparator's offset and kickback spread at
  slow / not mended yet (pending).
- Mend of dis_p2 (a branch, not yet in a whole CI run): ready is now seq_ready and rst_n and en
  (a NAND3 in seq_switch, en's pull-up doubled), so en takes ready down two gates after it falls.
  dis_p2 at tt, tolerance 1 (hand run of the wake case, 2026-12-25): ready falls at 64.002 us,
  VREF leaves its band at about 64.02 us as the clamp closes, no instant of ready over an invalid
  VREF, lead +23.2 us (was -8.8 us, 1.29 ns); plotted over the disable and the whole run. The
  wake deck at a tolerance of 3 gave tt cold and clkhalt clean (no ready fall, no time reversal;
  cold settle 7.6 us, ready 35.7 us).

## Wake cases at the three corners
Figures are schematic, from hand runs of 2026-12-25: `python -m batteryref.wake --corner tt --case
...` (passives nominal, which is the tt corner's own) and `signoff sim signoff/batteryref.toml wake
--corner fast|slow -j 1 --out build/so_wake_C` (the corner's own passives). Each case was plotted
over its whole run.
- The wake deck now runs at a truncation tolerance of 3. At tt all eleven cases ran clean (no
  time reversal, no fall of ready with vdd and en steady, no instant of ready over an invalid VREF):
  settle at most 7.8 us, ready at most 35.7 us, lead at least +22.9 us, ramp1000 ready 5.5 us after
  vdd crosses 1.7 V; these tt runs were made before supply_mon's new decision. At slow, with it,
  every case met every row: settle at most 12.5 us, ready at most 38.5 us (dis_p1), lead at least
  +18.2 us, no ready over an invalid VREF.
- dis_p2 with ready on en: lead +23.1 us at fast, +22.7 us at slow, 0 ns of ready over an invalid
  VREF at every corner.
- park at fast raised ready 40.7 us after en (before supply_mon's new decision; 35.7 us with it)
  / the supply is parked 10 mV above the rising trip, 1.652 to 1.672 V with its ripple, below the
  supply range, and a decision at a ripple trough reads not-ok, so the sequencer starts a cycle
  later / none needed: no wake time is specified below 1.7 V, so park's settle and ready times are
  printed but left out of the worst two times, and park is judged on its lead, its invalid time and
  its single rise of ready (batteryref.wake).
- The step case fails at fast (attempt 1, analysis; pending): enabled at 1.98 V, the supply falls
  to 1.7 V in 1 us from 60.5 us, and VREF then stands up to 1.33 mV above the final value at 1.7 V
  (band 1.24 mV) for about 5 us with ready high (settle 73.8 us, lead -20.4 us, 4991 ns of ready
  over an invalid VREF) / a rerun of the case with inner nodes saved, run on to 260 us, splits it
  in three parts: the amplifier's output late in p2 is 1.23774 V at 1.98 V and 1.23729 V at 1.7 V
  (the core gives 0.19 mV of it: vbe1 0.16 mV, dVBE 3 uV); the averaging hold settles 0.34 mV
  (1.98 V) and 0.49 mV (1.7 V) below that output, and 15 us after ready it is still 0.29 mV above
  its own fixed point; and in the cycle whose p1 to p2 edge falls inside the step, the output late
  in p2 is 6.8 mV high (the offset stored at about 1.85 V is subtracted at 1.7 V), which the hold
  takes in at k = 1/16. At sh's fall oa_out carries a 4 mV kick of under 5 ns, which the S/H
  alone with ideal phases does not see; that kick is the likeliest source of the hold's pedestal
  / not mended: the next attempts are the hold's pedestal (S1's opening against a driven but not
  stiff oa_out) and its part that follows the supply.
- The supply monitor's new decision was checked in the whole circuit at slow and fast: park and
  step raised ready once, clkhalt cleared ready while the clock stood and raised it again after
  the restart, and no case showed a second rise of ready.
- The averaging hold's pedestal at fast is leakage. In averaging mode, between shares, vref falls at
  a steady 4 uV/us whether oa_out is at 0.6 V (p1) or at 1.24 V (p2) (wake deck at fast with the
  S/H's nodes saved, 40 to 60 us, hand run), that is about 13 pA out of the hold node's 3.2 pF;
  Cs, sampled 0.033 mV below oa_out, moves vref by its share within 5 uV of k = 1/16. At k = 1/16
  the hold settles where the share puts back what leaked in a cycle, 13 pA x 5 us / Cs (0.2 pF)
  = 0.3 mV below the sample, which is the 0.34 mV found above. A DC run of each device on vref at
  ff, 85 C, vref at 1.2377 V (a scratch DC deck, not committed) gives: the L = 1 clamp 4.8 pA out (2.8 pA at
  L = 4, 3.2 pA as two L = 1 in series, 1.9 pA at L = 20), each NMOS unit of S2 and S3 1.5 pA out and
  each on NMOS dummy 3.0 pA out, each lvt PMOS unit 0.8 pA in and each on PMOS dummy 1.6 pA in:
  10.4 pA out in all at 1.98 V, and 2.2 pA more at 1.7 V, where the PMOS junctions to the n-well
  on vdd leak less. Not mended yet: the candidates are a longer clamp, fewer or smaller NMOS
  diffusions on vref, and a larger Cs with Ch in proportion (the pedestal is I T / Cs).
- Attempt 2 at the step case: S2 and S3, the two switches on vref, lose their NMOS halves and NMOS
  dummies, so that no NMOS diffusion sits on the hold node; the lvt PMOS units and their dummies
  leak into vref about as much as the clamp leaks out (DC, ff 85 C: 1.5 pA in at 1.98 V, 0.7 pA out
  at 1.7 V, against 10.4 and 12.6 pA out before). The step case at fast (the sign-off's deck of
  the case with the new sample_hold, hand run): settle 7.6 us, ready 35.7 us, lead +28.1 us, no
  instant of ready over an invalid VREF; the hold peaks 1.09 mV above the final value at 1.7 V
  (1.33 mV before), so the margin to the band is 0.15 mV. Held deck, sign-off header (`signoff sim
  signoff/batteryref.toml held --corner fast|slow --samples 0`): fast VREF 1.23777 V (1.23763 V
  before), share step 0.0061 mV (0.018 before), ready 33.7 us; slow VREF 1.2423 V, share step
  0.0026 mV, ready 38.7 us (as before). The share step at slow is now some 40 times under its
  limit, which the sign-off reads as a missing unit prefix: the held bench lists step_avg_mv as
  printed in mV.
- Whole clean-clone `.ci/run` of 0bc48a4 (2026-12-25, 8 cores, 62 minutes, SIGNOFF OPEN, only
  rows not built yet open): every wake row met at every corner, the step case at fast settle
  7.6 us, lead +28.1 us, no ready over an invalid VREF; worst at fast settle 17.2 us and lead
  +12.4 us (ramp100); share step 0.0043 / 0.0026 / 0.0061 mV; supply margin 60.0 / 15.3 / 42.1 mV;
  held VREF 1.24244 / 1.2423 / 1.23777 V. Each fast wake case was plotted over its whole run.
- The crossings of the three blocks changed since doc/crossings.md was written (supply_mon's
  decision, seq_switch's ready on en, the PMOS-only hold switches) were rerun on 0bc48a4's design
  (`python -m batteryref.crossings --bench held|detector|seq_cosim --no-doc`, 2026-12-25, schematic,
  passives as each crossing names; doc/crossings.md itself was not regenerated, so its other
  benches keep their earlier runs): no miss and no failed run. Held: VREF 1.23747 to 1.24345 V, ready
  28.7 to 38.7 us after en (38.7 us at ss 85 C 1.7 V, as before), share step 0.0025 to 0.0176 mV.
  Detector: trip up 1.660 V and down 1.620 V at all seven crossings, two edges each. seq_cosim: 28
  figures at each crossing, none judged a miss.

## Wake at the enable's worst phases
Figures are from hand runs of 2026-12-26 with the extracted sc_amp: the sign-off's wake deck
(`signoff sim signoff/batteryref.toml wake --corner C`, or the same deck with one case and the
step control named), corner passives unless stated.
- At slow, ready rose 42.56 us after en when en rose 50 ns before a clock fall (late_high),
  42.46 us when it rose 50 ns after one (after_fall) and 40.71 us in the cold case (20 ns largest
  step) / two waits added up: en_sync sets on the delayed clock's fall after a whole enabled
  clock-high phase, up to 5.25 us after en, and the supply monitor's first decision, at the end of
  the first amplify phase, reads an output that has not settled at slow; mon_ok, which held the
  sequencer in reset, then rose a cycle later, and the six counts began only there / the
  sequencer's reset is en_sync and coarse_ok, and the sequencer reads mon_ok on each clock edge
  itself: the edges before its first output count whatever the monitor says, every later edge
  needs mon_ok, and one without it starts the count over, after which every edge needs it, as
  before. seq_switch still clamps ready, avg and the gear lines with en_sync and mon_ok, so a
  monitor that clears takes them down with no clock edge. The counts are unchanged, so the
  averaging before ready and the noise at ready are too. Ready now rises 32.55 us after en at
  worst (late_high) at tt, slow and fast; in the three enable cases VREF is valid 17.6 us or more
  before it and never outside its band while ready is high. At slow, en swept over one clock period (nine
  phases, 50 ns to 4.8 us after a clock fall) gives ready 27.7 to 32.5 us after en, each lead
  +17.64 us. At the crossings of 1.7 and 1.98 V, -20 and 85 C and tt, ss and ff (passives
  nominal, high and low with them), late_high and after_fall give ready 32.45 to 32.56 us,
  leads +12.3 us (ss, 1.98 V, 85 C) or more, no ready over an invalid VREF. Ramps, parked supply,
  disables and stopped clocks keep their six counts after the monitor passes: ramp100 at fast
  still sets the worst lead, +12.37 us.
- The wake deck's step control hid the case: at slow, a 40 ns largest step at truncation tolerance
  3 set en_sync 0.78 us after en in the cold case, on the delayed clock's rise, and ready 30.7 us
  after en, in a case that takes 40.7 us / the simulator overturned en_sync's master latch with
  no input moving (m rose while ckd and rst stood at 0 V). A latch node holds a few fC, under
  the default charge tolerance of 10 fC, so the step control never saw it flip. The same flip
  came at 40 ns with the default tolerance (late_high and after_fall at slow) and at 20 and 10
  ns (late_high at fast); 2 and 5 ns steps at fast showed none, with mb falling only once ckd is
  above 0.9 V and the slave's input s staying under 5 mV, so the latch itself has no race / the
  wake deck runs with a 1 fC charge tolerance, the default truncation tolerance, a 40 ns largest
  step and KLU. Halving the step to
  20 ns moved neither en_sync nor ready (cold, late_high and after_fall at every corner), and
  the cold case costs 42 % more run time than at the old control (165 s against 116 s, three
  runs side by side). The held deck (20 ns, KLU) shows the same flip at slow: coarse_ok, which
  needs en_sync, rises 0.64 us after en, where a 5 ns step sets en_sync 1.40 us after en. Its
  figures are read from its last cycles, and it was not changed.
- The supply step at fast still fails when it comes in gear 2: the wake case step (1.98 to 1.7 V
  from 60.5 us) now meets every wake row at fast (settle 11.87 us, lead +18.83 us, no ready over
  an invalid VREF), but only because the count starting a cycle earlier puts gear 3 (k = 1/16)
  at the step. The same step at 45.5, 50.5 and 55.5 us, in gear 2 (k = 1/8.4), gives settle 48.3,
  53.3 and 63.3 us, leads -9.6, -9.6 and -14.6 us and 0.08 to 0.09 ns of ready over an invalid
  VREF: the cycle caught by the step lifts the hold about 0.5 mV, to about 1.1 mV above the final
  value, and the share edges cross the band. On the earlier design the case at 60.5 us, in gear 2
  there, gives settle 83.3 us and lead -45.0 us at this step control (58.8 us and -5.0 us at the
  old one). The wake bench now carries the step in gear 2 as its own case, step_gear2 (from
  50.5 us), so that the miss stays in the rows. In the CI run of 2832f04 it fails at slow as well
  (settle 53.44 us, lead -9.97 us), where the hold itself sits up to 1.43 mV above the final value
  and is outside the band for 1.35 us with ready high; tt meets (lead +18.34 us) / not mended here:
  the candidates stay those of the notes above (the hold's pedestal and its supply dependence).
- supply_margin at slow reads -3.86 mV with the repair against -2.87 mV before (the sign-off's
  supply deck, its own step control) / the figure moves about 34 mV for each mV of VREF error at
  the 1.60 V level, and the repair moved that error by 28 uV; the bench holds the sequencer's
  outputs low, so the repair reaches it only through one more gate pair and 25 fF more of
  estimated wire on logic nets (without the 15 fF of it on mon_ok and coarse_ok: -3.40 mV). The
  bench does not resolve the figure: with a 1 fC charge tolerance the same deck gives +4.13 mV
  before the repair and +3.90 mV after, and with a 5 ns largest step as well +0.94 and +0.73 mV / the repair stays, since every run that the charge
  tolerance resolves moves the figure by 0.21 to 0.23 mV, under a tenth of it; the supply bench's
  step control is not changed here, and its row stays pending with the bench's own figure.

## A clock stopped high
Figures are from hand runs of 2026-12-26 at fast (the sign-off's wake deck with the named case
alone, its header and the extracted sc_amp, plotted) and from the clean-clone CI run of a6c52ac.
- After the wake repair above, a clock that stopped high brought ready back 0.14 us after it
  restarted, over a hold that had drifted during the stop: the new wake case clkhalt_high (en
  high, ready, the clock stopped high for 252.5 us and restarted with a fall) gave settle
  55.13 us, lead -54.99 us and 29,992 ns of ready over an invalid VREF / the sequencer's reset had
  become en_sync and coarse_ok, and its count started over only at a rising edge that saw mon_ok
  low. The watchdog cleared mon_ok during the stop, but a clock stopped high restarts with a fall,
  at which the monitor passes, so no rising edge saw mon_ok low and the saturated count came back
  as soon as seq_switch's clamp let go. The wake bench stopped the clock low only (clkhalt), where
  the restart's rise sees mon_ok low / the sequencer's count and outputs have a second
  asynchronous reset, rst_n and (mon_ok or not armed), where armed rises at the first edge that
  needs mon_ok and has it. Once the monitor has passed, its drop starts the count over at once,
  edge or no edge; before that its first decisions still cost nothing. Where the monitor does not
  drop after it has passed, the outputs are those of the sequencer before. At fast, clkhalt_high
  now gives ready 27.51 us after the restart (the sixth rising edge), VREF valid 3.57 us after
  it and a lead of +23.94 us; clkhalt gives ready 31.01 us after the clock's release, on the
  sixth rising edge after its first. mon_ok returned 134 ns after the restart's fall and 107 ns
  after its rise, so the new reset released over 0.1 us away from any clock edge. In the
  clean-clone CI run of a6c52ac every wake row's figure at tt, slow and fast was that of
  2832f04's run (the misses of step_gear2 among them), and clkhalt_high met every wake row at tt
  and slow as well, with VREF valid through the stop and ready 27.51 us after the restart. The
  case now runs at fast only (CI time, below); the CI run of 4460179 gave the same figures.
- The Icarus bench's monitor drops came only at falling edges, never with the clock stopped, so
  it passed the sequencer that lost the restart / it has cases for a clock stopped high and low
  with a watchdog drop, a drop between two rising edges and an early drop before the first
  count (4720 checks); the sequencer before the change fails 193 of them.

## CI time
Figures from hand runs of 2026-12-26 on this 8-core machine (schematic, ngspice 45): the sign-off's
own decks from the clean-clone CI run of 0bc48a4 (tt, slow, fast; corner passives), rerun alone or
with options changed, and the timestamps of that CI run's folders.
- The whole CI takes 62 minutes, not the 30 it aims at / the work is whole-circuit transient time,
  and the machine runs it at about 4.8 single-run equivalents: a held deck takes 2.1 minutes alone
  (tt, 68 us, 13,220 time points) and 3.4 to 3.8 minutes in the CI's first wave of eight. Whole-
  circuit decks cost about 1.86 s per simulated us (held 68 us in 126 s; wake cold 85 us in 158 s).
  Counted alone: wake 33 cases, 1,995 us a corner, about 186 run-minutes (59 % of the CI run's
  process time); tc 15 held decks, about 33; held 33 decks (3 corners and 30 samples), about 69;
  detector 60 samples, about 14; supply 3 staircases, about 12; offset, sleep, startup, stability,
  noise together under 10. About 320 run-minutes in all: 67 minutes at 4.8, and the benches other
  than wake alone need about 28 / none: each wake case is a row's condition at every corner and
  the 30 samples are locked, so no case, corner or sample was dropped. What was tried follows.
- Where the time goes (held deck at tt to 30 us, `rusage all`): 5,753 accepted and 1,900 rejected
  time points, 27,924 Newton iterations; device load 24.4 s, LU factor 7.8 s, solve 2.2 s of a 39.3 s
  transient, plus 9.5 s of set-up (6.9 s of it subcircuit and parameter expansion). In five
  averaging cycles 3,300 of the 5,000 time points take steps under 1 ns: the logic's edges after
  each clock edge (phase_gen, the switch drivers), not the quiet hold.
- Attempt 1, the held deck at truncation tolerance 3 and a 40 ns largest step (the wake deck's
  settings): the 30 us profile ran 15 % faster, but whole held decks moved VREF by -0.21 mV (slow)
  and +0.17 mV (fast) and raised ready one clock cycle earlier at fast (28.7 against 33.7 us); with
  device bypass as well (`.option bypass=1`), 33 % faster, ready came 10 us earlier at slow / not
  taken: a figure that moves with the step control is not the circuit's.
- Attempt 2, device bypass alone: device load 40 % shorter, the 30 us profile 21 % faster, but the
  held VREF at fast moved by +1.5 mV and its share step from 0.006 to 0.028 mV / not taken.
- Attempt 3, KLU in the wake deck (today's circuit): cold at tt in 137 s against 158 s, the same
  ready time, the last held value 0.16 mV lower; cold at slow and fast (nominal passives) ran in 145
  and 152 s, without the 46 iterations a point met before / not taken: that stall is not explained,
  and in CI a stall is a time-out of the whole wake bench, against about 5 minutes gained.
- Trapezoidal integration ran the 30 us profile 11 % faster; it was not run to the end of the deck
  and is not taken. Not tried: running the disturbance cases (re-enable, the two short disables,
  the clock stops) one after another in one run, which would save their repeated cold wakes, about
  16 % of the wake's simulated time, at the cost of cases that depend on each other.
- The clean-clone `.ci/run` of 2832f04 (2026-12-26, alone on 8 cores, empty HOME) took 66 minutes,
  over the budget of 60 / the wake deck's new step control costs about 42 % more run time a case,
  the bench has three more cases, and every bench but wake is done 31 minutes in, so the wake
  bench sets the end (62 minutes): its 1 ms ramp at fast, 586 us of simulated time, runs from the
  first wave to the last / not mended here; listed as ci-time. KLU, which attempt 3 left out for
  an unexplained stall, now runs the wake deck: the CI run's 42 wake cases met no stall.
- The clean-clone `.ci/run` of a6c52ac took 87 minutes (5194 s) and that of 4460179 111 minutes
  (6677 s), both alone on 8 cores with an empty HOME (2026-12-26 and 27) / the wake case
  clkhalt_high, 390 us, is 15 % of a corner's simulated time, and the machine ran slower than the
  day before: the cold case at tt alone took 235 s, where the notes above give 165 s with three
  runs side by side, and the second run's cases took longer than the first's on the same work
  (clkhalt at tt 32 against 28 minutes, the 1 ms ramp at fast 90 against 67) / clkhalt_high runs
  at fast only since 4460179; not mended further here. In that run every bench but wake is done
  46 minutes in, and the wake bench runs from 14 to 107 minutes, set by its 1 ms ramp at fast;
  listed as ci-time.
- On a fresh machine of the same kind (2026-12-27, 8 cores), the wake case cold at tt alone, run
  by hand with the sign-off's header and the extracted sc_amp, took 500 s (23,815 time points for
  85 us; ready 30.70 us, settle 12.33 us), against 235 s a day before.
  Of its accepted steps, 15,326 are under 0.1 ns: each logic transition after a clock edge takes
  about 100 steps of 3 to 20 ps, at the truncation tolerance of 1 that the XSPICE parts impose and
  the 1 fC charge tolerance. At that speed a whole run would pass the hard limit of 120 minutes (an
  estimate: no whole run was made on that machine) / not mended; listed as ci-time.

## Layout
Figures are from the extracted layout of cap_array (build/layout/cap_array.gds, made by
`make layout`), in `signoff run signoff/cap_array.toml` at tt, slow and fast on 2026-12-25.
- LVS of cap_array failed with "the schematic holds ideal elements, which can't be drawn: Cw_x,
  Cw_pa, Cw_pb" / the schematic still carried the estimated wire loads of the undrawn array /
  spice/gen_cap_array.py no longer writes them, and the extraction gives the wiring: 862 fF in
  all, of which 105 fF from x to vss (estimated: 20 fF on x, 20 fF on pa, 10 fF on pb).
- The spec check stopped with "no binding row is measured by a bench" / a configuration of kind
  analog needs a row from a bench, and the area row is a size row / benches/cap_ratio.sp measures
  C1 and C2 by the AC current into x at 100 kHz, and the row x_pb_excess bounds C2 less 10/96 of C1
  within 1 fF: 0.153 / 0.157 / 0.157 fF at tt / slow / fast.
- The spec check then stopped with "the deck of bench cap_ratio never uses {vdd}" / the array has
  no supply / the row gives that reason.
- cap_array.mag: Magic's `extract` and `ext2spice` of build/layout/cap_array.mag put each of the
  106 x plates on a net of its own, while the GDS matched / Magic keeps the MIM contact (mimcc)
  and via4 on one plane and cannot stack them, so the `flatten` before the save laid each unit's
  mimcc over the via4 painted above it and erased the via4 / layout/cap_array.tcl flattens the
  array first, paints the x vias last (each via4 takes the place of the mimcc under it, 16 of a
  unit's top-plate via3 cuts), and writes the .mag and the GDS from that one flat cell. The .mag
  now extracts to 96 units from x to pa, 10 from x to pb and 50 dummies on vss, which netgen
  matches to spice/cap_array.spice, and `signoff run -j 1 signoff/cap_array.toml` still gives
  862 fF of wiring (55.33 fF from x to pb) and x_pb_excess 0.153 / 0.157 / 0.157 fF at tt /
  slow / fast. The GDS is now flat, 2.7 MB against 71 kB.
Figures are from the extracted layout (Magic, capacitance only), from `make layout` and
`signoff run signoff/sc_switches.toml` on 2026-12-25 at tt, slow and fast, unless named otherwise.
- sc_switches: the GDS cell came out named build/layout/sc_switches / Magic's `save` with a path
  names the cell after the path / the script changes into build/layout and saves by name.
- sc_switches: a two-finger nfet at L=0.15 drawn with its gate contacts on top only still had one
  finger's contact at the bottom, and the two gates were not joined / below 0.26 um of gate length
  the kit's generator alternates the contacts from finger to finger / SA2's nfet half is drawn as
  two nfets of W=4 side by side, which netgen merges into the schematic's W=8. The pfet half
  (L=0.35) keeps two fingers with both contacts on top, tied by a metal1 bar.
- sc_switches: the sign-off ended SIGNOFF FAIL, "no binding row is measured by a bench", with the
  area row alone / kind analog needs at least one binding row measured by a bench / the x_coupling
  bench (benches/x_coupling.sp) measures the capacitance from x to pb and fb with every switch
  open: 1.18 fF at each corner (row: 2 fF at most), about zero on the schematic. Sfb's own source
  and drain strips give 1.12 fF of it (0.66 fF for the nfet, 0.46 fF for the pfet, each drawn and
  extracted alone by hand in Magic), and the extraction gives no capacitance from x to pb.
- x_coupling deck: ngspice stopped with "indexing a scalar" / a one-point AC sweep gives a scalar,
  so `imag(i(vx))[0]` fails / the deck takes the scalar without an index.
Figures come from the drawn op-amp (`make layout`, layout/opamp.tcl) on 2026-12-25: Magic's full
DRC on build/layout/opamp.mag, `signoff extract signoff/opamp.toml opamp` (LVS and extraction)
and `signoff run -j 1 signoff/opamp.toml` (KLayout and Magic DRC, LVS, extraction, and the
opamp_ac bench on the extracted op-amp at tt, slow and fast). Schematic figures are from
`python3 -m batteryref.sim opamp_ac --corner tt`.
- opamp: Ccx is one 57 um MIM plate in the schematic, and the kit's generator draws 30 um at most /
  a limit of the kit's device / four 28.42 um units in the generator's 2 x 2 array, in the
  schematic too (XCcxa to XCcxd): the model's area and perimeter terms give 6.536 and 6.537 pF at
  typical, and the units are 0.4 % low and 0.2 % high of the plate at the low and high cap corners.
- opamp: the interdigitated mirror needs two fingers a side, while the schematic had XM3 and XM4 as
  one W=4 device each / ABBA has no other way / two W=2 L=8 fingers a side in the schematic too
  (XM3a/b, XM4a/b); with Cw_out and Cw_tail gone (below), opamp_ac at tt on the schematic moved
  from a0 109.79 to 110.03 dB, GBW 11.91 to 11.94 MHz, follower error 1.36 to 1.53 mV.
- opamp: LVS failed with "the schematic holds ideal elements: Cw_out, Cw_tail" / the estimated
  wire load on out and the estimate of the pair's well capacitance cannot be drawn / both removed
  from spice/opamp.spice, since the extraction now carries them (out to vss 15.7 fF; tail to vss
  111 fF, mostly the well, against the 100 fF estimated).
- opamp: nwell.2a (1.27 um) between the PMOS rows' well and the input pair's well, drawn 1.4 um
  apart / the kit's pfet paints its own well 0.5 um past the diffusion on the side of its gate
  contact, so the pair's well reached 50.8 um, not 50.6 / the PMOS well starts at 52.2 um.
- opamp: met1.2 between the via pads on XSxn's drain and source / at L=0.15 the strips are 0.44 um
  apart and the pads 0.36 um wide / the two vias are staggered 0.8 um in y.
- opamp: met1.2 where the mirror's gate bar stopped 0.05 um short of the diode finger's drain strip
  (the strip sits left of the finger's own gate contact) / the bar starts at the strip.
- opamp: LU.3, input-pair diffusion more than 15 um from an n-tap, with the tail tap on the pair's
  left side only / a second tail tap strip on its right side, in two pieces around the inn bar.
- opamp: LU.2, XSxn about 35 um from the nearest substrate tap / a tap beside it, tied to vss by a
  metal2 line from the mirror's rail.
- opamp: capm.11, Cc's plate 1.15 um from out's metal3 line (1.34 um needed) / Cc moved 0.3 um.
- opamp: met3.6 on lone via2 pads where the inp bars only needed metal2 / the stacks stop at metal2.
- opamp: `signoff run signoff/opamp.toml` ended in error "no binding row is measured by a bench"
  with the area row alone / a configuration of kind analog needs a bench-measured binding row /
  the opamp_ac bench on the extracted op-amp with a row on a0_db (min 92 dB: the p2 loop's
  feedback of about 1/11.6 must leave DR-5's 70 dB of loop gain): 110.0 / 110.8 / 107.7 dB at tt /
  slow / fast. GBW with the p2 load fell from 11.9 (schematic) to 11.1 MHz at tt.
- opamp: the extraction puts 303 fF between out and ncx and 15 fF between out and nz, beside the
  MIM devices themselves / Magic's sky130 rules take metal4 over metal3 (84 aF/um2) inside the
  MIM plates too, where capm lies between them at the top plate's potential, so Ccx and Cc are
  simulated about 4.6 % and 5 % high / not mended (the kit's extraction rules); 318 of the block's
  852 fF of wiring is this term. cap_array's units will carry the same share.
Figures come from the drawn sc_amp (`make layout`, layout/sc_amp.tcl) on 2026-12-25:
`signoff extract signoff/sc_amp.toml sc_amp` (LVS and extraction) and `signoff run -j 1
signoff/sc_amp.toml` (KLayout and Magic DRC, LVS, extraction, and the sc_amp_coupling bench on the
extracted block at tt, slow and fast). Schematic figures are from `signoff sim signoff/sc_amp.toml
sc_amp_coupling --corner tt --schematic`.
- sc_amp: LVS failed with "cap_mim_m3_1: 108 in the layout, 4 in the schematic; 132 nets in the
  layout, 26 in the schematic", every x plate of the array on a net of its own / the leaves were
  read from build/layout/*.mag, and cap_array.mag, which its script saves after `flatten`, holds
  no via4 at all (the GDS, written before the flatten, has them); opamp.mag and sc_switches.mag
  match their schematics / the script reads the three leaves from their GDS with `gds readonly
  true`, so sc_amp.gds carries them exactly as their own sign-offs judged them. The array's
  script has since been mended (the note on cap_array.mag below), and its .mag now matches.
- sc_amp: `gds write` gave "Can't find GDS file build/layout/cap_array.gds for vendor cell
  cap_array" and a 68-byte GDS / the script had changed into build/layout first, and a read-only
  cell keeps the relative path it was read from / the GDS is written from the project root, and
  the script changes folder only to save the .mag by name.
- sc_amp: met3.6 (Magic, 3 places) and m3.6 (KLayout) at (130, 33.85), where x rises from metal2
  to metal5 / the metal3 between the via2 and via3 cuts was only their two pads / a 0.6 x 0.6 um
  metal3 pad there.
- sc_amp_coupling bench: with oa_out driven together with pb and fb, the coupling came out at
  -0.01 fF at tt, below Sfb's 1.18 fF alone (-0.33 fF on the schematic) / a driven oa_out moves
  the op-amp's tail under x's gate, an answer of the op-amp and no capacitance; the extraction
  holds none between x and oa_out / the bench drives oa_out alone and prints it apart as x_out_ff
  (-1.35 / -1.12 / -0.24 fF at tt / slow / fast), and the row x_feedback sums plate B's excess and
  fb: 1.336 / 1.343 / 1.337 fF (max 4 fF). Against the leaves extracted alone, the wiring drawn in
  sc_amp adds no capacitance from x to pb (55.33 fF in all, most of it the units' own metal4 over
  metal3) and 0.0003 fF from x to fb, and 3.9 fF from x to vss, mostly the 30 um metal5 drop.
The next note is on a planted fault. Its figures come from the extracted layout of cap_array, patched
and clean, in `signoff run signoff/cap_array.toml --only faults -j 2 --out build/so_fault` and
`signoff run signoff/cap_array.toml --only lvs -j 2 --out build/so_clean` on 2026-12-26, and from
`signoff sim signoff/cap_array.toml cap_ratio --corner tt` on the patched layout (patch applied by
hand, `make layout`, then reverted) on the same day. LVS has no corner.
- cap_array, planted fault x_trunk_short (tests/faults/x_trunk_short.patch, a [[fault]] in
  signoff/cap_array.toml): layout/cap_array.tcl takes the x trunk's right end one line before the
  column's own x is set, so the trunk stops at column 9 and the metal5 line of column 10, with the
  top plates of its eight C1 units, joins nothing / C1 keeps 88 units on x, and cap_ratio at tt
  gives C1 9.483 pF, C1/C2 8.80 against 9.6, and x_pb_excess 90.0 fF (row: 1 fF at most), which
  would put VREF about 40 mV low (eight units at about 5.4 mV each, an estimate, not simulated) /
  lvs:cap_array catches it: "cap_mim_m3_1: 3 in the layout, 2 in the schematic (parallel ones as
  one); ... unmatched nets of the layout: net@(96.37,-72.3)c1 (1 cap_mim_m3_1 top plate)". The
  clean layout passes the same check (156 devices and 4 ports match). The fault sits in the
  array's own configuration because signoff/batteryref.toml, of kind models, has no lvs check.
Figures from `signoff sim signoff/batteryref.toml BENCH --corner tt` with the four drawn blocks'
layout keys in the sign-off (2026-12-26; sc_amp extracted, the other blocks schematic).
- The stability deck built the amplifier from its three leaves, so it never saw sc_amp's drawn
  wiring / ngspice can reach a net inside an instance by its flattened name (xamp.x), which the
  layout labels / the deck instantiates sc_amp and hangs R1 and R2 on xamp.x, xamp.pa and xamp.pb:
  pm_amplify 70.3 deg extracted against 71.3 on the schematic, pm_sample 82.6 against 83.4 (tt).
- The sign-off read offset_shift's 0.004 mV on the extracted sc_amp (tt) as a missing unit
  prefix / the bench lists shift_mv as printed in mV.
- The wake and tc commands would have simulated the extracted leaves inside sc_amp's schematic
  wiring / their decks .include spice/sc_amp.spice, and sc_amp was not in their cell lists / both
  list sc_amp, and batteryref.run leaves out a deck's .include of a block that the netlist it is
  handed already defines (a hand run's leaf includes count too).
- The noise decks keep the leaves (pending: noise-leaves): noise.py tells the op-amp's devices from
  the rest by their instance name, which the flat extraction of sc_amp does not keep. Noise at tt
  with the extracted leaves: 220.4 and 243.5 uVrms at 27 and 85 C (226.2 and 249.6 on the
  schematic with its estimated wire loads, CI run of 0bc48a4), 641.8 uVrms at ready at 85 C.
Review of the drawn amplifier (doc/design_review.rst, L1 to L9); hand runs of 2026-12-26 at tt.
- opamp_ac's follower rang near 6 MHz (454 mV peak-to-peak after the up-step, extracted op-amp),
  so its slew figures (4.5 and 0.074 V/us) were not slew / the follower ran in the p2 state, where
  the extra Miller capacitor is out and the op-amp is built for a feedback of about 1/11.6, not for
  unity gain (pm_ol_p2 -12.3 deg) / the follower runs in the p1 state and its slew is void unless
  the output has settled before each edge: 0.92 and 1.09 V/us, no ringing (`signoff sim
  signoff/opamp.toml opamp_ac --corner tt`, extracted, plotted). The slew figures in
  doc/crossings.md came from the ringing follower and are void until that page is rerun.
- The held VREF falls by 0.81 mV from the schematic to the extraction (1.24244 to 1.24163 V,
  `signoff sim signoff/batteryref.toml held --corner tt --samples 0`, with and without
  --schematic). The review suspected the 5.9 fF from p1eb to vbe1 in sc_amp's track bundle / with
  it and the 6.6 fF from p1e to vbe2 deleted from the extraction the held deck gives 1.24166 V, so
  they move VREF by 0.03 mV; the 1.18 fF from x to fb (Sfb's own source and drain strips) adds to
  C2 in p2, about -0.64 mV by (C1/C2) dVBE dC2/C2, and x to plate B beyond the units 0.15 fF about
  -0.08 mV / none needed: VREF stays 7.6 mV inside its typical window.

## Extracted amplifier at the three corners
Figures from the clean-clone `.ci/run` of c1bfed5 (2026-12-26, 8 cores, 82 minutes, SIGNOFF FAIL),
the first whole run with sc_amp simulated as extracted (the other blocks schematic); doc/extracted.md
sets every row beside the schematic run of 0bc48a4.
- The supply step at fast (1.98 to 1.7 V in 1 us while ready) leaves the band: wake_settle 58.8 us,
  ready_after_valid -5.0 us, 0.45 ns of ready over an invalid VREF (attempt 1, analysis; pending) /
  after the step the hold sits 1.0 to 1.2 mV above the case's final value (band 1.236 mV), and one
  share-switch edge at 64 us peaks 1.36 mV above it for under 1 ns (plotted from the run's raw
  file); the final is the averaging's fixed point, 0.73 mV under the last held value, because 50 us
  after the step the hold is still settling at k = 1/16. On the schematic the same case peaked
  1.09 mV, so the case had 0.15 mV of margin and the extraction's shifts (VREF -1.2 mV at fast)
  took it / not mended yet: the next attempts are the hold's settling after a supply step (the
  averaging restarting in a faster gear when the monitor sees the supply move) and the share
  switch's edge.
- supply_margin at slow is -2.87 mV (15.3 mV on the schematic; pending) / with the extracted
  amplifier VREF at 1.600 V is 1.33 mV from its value at 1.98 V, just outside the band, where the
  schematic stayed inside; the monitor holds mon_ok low up to 1.600 V on the falling staircase /
  not mended yet.
- The planted fault plates_on_vcm is no longer caught by the offset bench / the patch changes
  spice/sc_amp.spice, and every bench now simulates the drawn sc_amp's extraction, so the slip never
  reaches a simulation / the same patch is a fault of sc_amp's own sign-off, caught by its LVS; the
  batteryref fault stays listed until a layout patch draws the slip too.
- TC on the extracted amplifier: 30.4 / 29.8 / 31.0 ppm/C at tt / slow / fast, 44 ppm/C or more
  inside the 75 ppm/C limit; pm_amplify 70.3 / 77.8 / 65.5 deg; offset_shift 0.004 / 0.009 /
  0.122 mV. The whole run took 82 minutes against 62 on the schematic: a held deck takes about 160
  s alone on the extraction against 126 s.
- The clean-clone `.ci/run` of 737c4fd (2026-12-26, 8 cores, empty HOME) passed in 86 minutes,
  SIGNOFF OPEN, with the rows above listed; the drawn blocks' own sign-offs ended SIGNOFF PASS,
  each planted layout or schematic fault of theirs caught by LVS.
