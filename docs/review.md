# Review findings and the tests that keep them

The statuses below are those of the previous landing's sign-off run. DR-13 to DR-22 and the
findings of the supply monitor's review, with what became of DR-12's ramp cases, are in
doc/design_review.rst.

Each finding of the plan's design review (DR-1 to DR-12, the architecture's review of the plan) with
the test or run in this project that covers it, and its status on the schematic. Figures name
their run; "schematic" means the hand-written SPICE blocks: these runs of 2026-12-25 came before
the amplifier was drawn, and doc/extracted.md sets the extracted figures beside them. Status "met" means the named test ran and passed at the corners listed; "pending" means the
row stands in signoff/pending with the reason given there.

| finding | test or run that covers it | status |
|---|---|---|
| DR-1 offset bench shifted the reference | benches/offset.sp: +20 and -20 mV in series with the op-amp's + gate (vcm), both signs, every corner; vcm reaches one gate only (spice/sc_amp.spice: vcm is the op-amp's inp and nothing else) | met: offset_shift 0.042 / 0.008 / 0.187 mV at tt / slow / fast, limit 1 mV (signoff run, 2026-12-25, schematic) |
| DR-2 standard-VT PMOS fails at slow | lvt input pair and lvt PMOS halves near 1.2 V (spice/opamp.spice, sc_switches.spice, sample_hold.spice); held, offset and stability benches at the slow corner (ss, 1.7 V, -20 C) | met: held VREF 1.242 V, offset 0.008 mV, pm_amplify 85 deg, pm_sample 89 deg at slow (signoff run, 2026-12-25, schematic) |
| DR-3 S/H averaging and track-mode drag | sh in the late part of p2, ending >= 50 ns before p2; shr inside p1 after sh (benches/phases.sp: sh_to_p2_ns); held bench prints ripple_track_mv and ripple_avg_mv | met: sh ends 141 / 157 / 134 ns before p2 at tt / slow / fast (`python -m batteryref.sim phases --corner C`, 2026-12-25, schematic, passives nominal); ripple_track 0.45 / 0.28 / 0.65 mV, ripple_avg 0.27 / 0.19 / 0.37 mV at tt / slow / fast (held bench, signoff run, 2026-12-25, schematic) |
| DR-4 p1 loop returns through the + input | stability bench with the real ptat_core on vcm: pm_sample_deg; >= 25 pF on vbe1 and vbe2 (spice/ptat_core.spice), extra Miller capacitor in p1 (spice/opamp.spice) | met: pm_sample 82.4 / 89.4 / 77.1 deg (limit 45) (signoff run, 2026-12-25, schematic); vbe1 carries 30 pF; vbe2's decoupling was removed on purpose (docs/design-notes.md: it cost pm_amplify) |
| DR-5 stability bench had no DC point | benches/stability.sp: Tian double injection at the oa_out/fb break, compensated R across C1 and C2; voids (prints -999) unless out is 0.3 V from the rails and the low-frequency loop gain is >= 70 dB; prints both checks | met: the stability bench ran at every corner without voiding; pm_amplify 78.4 / 85.0 / 74.0 deg (signoff run, 2026-12-25, schematic) |
| DR-6 zero-TC point on top of the window | tc bench prints VREF at each of seven temperatures; r chosen for VREF and TC together (spice/gen_cap_array.py) | met: tc 62.4 / 58.3 / 66.9 ppm/C (limit 75) (signoff run, 2026-12-25, schematic); the zero-TC point sits near 0 C (docs/vref_vs_temp.png); the 40 ppm/C stretch is missed |
| DR-7 p2 settling residue | held bench prints residue_mv (op-amp output change over the last 0.5 us of p2) | met: residue -0.017 / -0.008 / -0.039 mV at tt / slow / fast (held bench, signoff run, 2026-12-25, schematic) |
| DR-8 noise at 85 C had no margin | noise bench (batteryref/noise.py) prints each term at 27 and 85 C; p1 Miller capacitor; averaging weight k = 1/16 | met: 227.7 uVrms at 27 C, 252.8 uVrms at 85 C, limit 300 (signoff run, 2026-12-25, schematic); the 200 uVrms stretch is missed |
| DR-9 sequencer leakage unseen | sleep bench at the fast corner with the header (spice/seq_switch.spice) | pending in part: idd_disabled 74.6 nA at fast (limit 200) (signoff run, 2026-12-25, schematic) with a 10 MOhm stand-in for the sequencer's cells; their flow netlist is not built yet (signoff/pending: sleep-sequencer-cells) |
| DR-10 short disable left ready high | one en_sync, cleared at once by en, set on a clock edge, drives bias, S/H clamp and sequencer reset; wake cases dis_p1, dis_p2 (1 us disables) and clkstop | met: dis_p1, dis_p2 and clkstop leads >= +17.9 us at every corner (signoff run, 2026-12-25, schematic) |
| DR-11 bias stuck at zero passed | startup bench judges the final current against 25 % of its design value (bias_us = 999 otherwise); wake judges finals against the VREF window and against each other (1.2 mV) | met: bias_startup 1.34 / 1.30 / 1.43 us (limit 5); wake finals within 0.31 mV of each other at every corner (signoff run, 2026-12-25, schematic) |
| DR-12 no reset at power-up with en high | rst_n = en_sync & coarse_ok (bias_gen's bias_ok with its coarse supply detector); Icarus reset test (tests/logic/tb_sequencer.sv, reset_unknowns); wake ramp cases (100, 300 and 1000 us) judged by ready_lead_us | pending in part: logic_reset 0 unknowns (signoff run, 2026-12-25, schematic); wake ramps met at tt and slow, not at fast (ramp1000 lead -158.1 us; signoff/pending: ready_after_valid) |
