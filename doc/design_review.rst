Second review of the plan: cases and what became of them
=========================================================

Three cases were raised by reading the plan and the specification; nothing was simulated by the
review. Each was then run as the shortest simulation that shows it, or, for a part that is not
built yet, written into that part's description and the pending list. Figures are from the
schematic (hand-written SPICE blocks, ngspice 45, kit models), typical corner unless stated,
hand runs of 2026-12-24/25 with the commands given.

1. Ready on a slow supply ramp
------------------------------

*Case.* With en held high and vdd ramping slowly, the bias reaches half its current near 1.0 V and
would release the sequencer's reset; ready would then rise at a supply too low for a 1.24 V output.

*Held.* Yes, and a second mechanism appeared on the way.

*What was done.*

- bias_gen's bias_ok now also carries a supply detector: it stays low until vdd is above
  1.55 V (tt), 1.60 V (slow) and 1.44 V (fast), below the lowest specified supply (1.7 V) at
  every corner (startup bench, slow ramp; ``signoff sim signoff/batteryref.toml startup
  --corner C``). rst_n = en_sync and bias_ok.
- The wake bench (batteryref/wake.py) runs 100 us, 300 us and 1 ms ramps with en tied high.
  Time zero of a ramp case is vdd crossing 1.7 V.
- The 300 us ramp then showed VREF 4 to 5 mV low while the supply rose (15 mV on a 100 us ramp),
  with ready already high and the averaging S/H slowly pulling it back: ready_lead_us was
  -52.7 us. Cause: the op-amp input pair's n-well on vdd pushed charge into the floating summing
  node x in every amplify phase. Fix: the pair sits in a well of its own tied to its tail
  (spice/opamp.spice). After it: ramp300 settle 0 us, ready 6.7 us, lead 18.6 us; ramp100 lead
  13.6 us (``python -m batteryref.wake --corner tt``).

- The sign-off run at all three corners (``signoff run signoff/batteryref.toml``, 2026-12-25)
  then showed the fast corner failing the case: ramp1000 lead -158.1 us, ramp300 -6.2 us,
  ramp100 -1.3 us (tt and slow: every lead +17.9 us or more). At fast the detector trips at
  1.44 V; VREF at 1.51 V, where ready and avg rise, is 2.6 mV low, and the averaging S/H carries
  the deficit for over 100 us. A cascode in the bias multiplier (bias_gen XMNC) cut the supply
  error of the bias and core about fivefold but not this. A detector with less spread over the
  corners is the next attempt.

*Status:* still open at the fast corner (listed in signoff/pending: ready_after_valid,
wake_settle); met at tt and slow. The 300 us and 1 ms ramp cases stay in the wake bench at every
corner.

2. A synchronous sequencer reset that never acts
-------------------------------------------------

*Case.* The sequencer is powered only while enabled; rst_n may be released before any clock edge
while powered, so a synchronous reset would leave random state, and a clamp released by en_sync
alone would let a power-up ready through.

*Held.* Yes, as a rule for the design (the co-simulated sequencer is always powered, so the
whole-circuit benches cannot show it).

*What was done.*

- Every flop of rtl/sequencer.sv has an asynchronous active-low reset; no initial blocks.
- seq_switch clamps ready and avg low whenever rst_n is low (not only en_sync).
- tests/logic/tb_sequencer.sv starts from unknown state and asserts reset with no clock edge;
  the sign-off's logic bench counts unknown outputs after reset (reset_unknowns = 0).
- The planted fault tests/faults/sync_reset.patch makes the reset synchronous; the logic reset
  row must fail on it.

*Status:* fixed; kept as the logic_reset row and the sync_reset fault.

3. The switched-capacitor amplifier is never laid out as one block
------------------------------------------------------------------

*Case.* Only the three leaves would be drawn; the wiring between them (x and the plate B line)
would never be drawn, checked or extracted, though 5 fF from x to the plate B wiring moves VREF
by about 2.7 mV.

*Held.* Yes, for the plan.

*What was done.* sc_amp is drawn as one block by layout/sc_amp.tcl, which places the three drawn
leaves and wires x, the plate lines, the output and the phase tracks. It passes DRC (KLayout and
Magic) and LVS as sc_amp in its own sign-off (signoff/sc_amp.toml), and signoff/batteryref.toml
gives it a layout key, so the held, wake, tc, offset, stability, sleep and supply benches simulate
Magic's extraction of the whole drawn amplifier. The noise decks take the extracted leaves instead
(pending, noise-leaves). The wiring adds no capacitance from x to plate B and 3.9 fF from x to vss;
the row x_feedback (sc_amp_coupling bench) bounds x to plate B and fb at 4 fF.

*Status:* built; the figures are in doc/extracted.md.

Review after the first landing: findings and what became of them
================================================================

DR-13 to DR-22 are the findings of the review of the first landing (shared/design-review.md).
R1 to R5 come from the review of the supply monitor before it was built: one reviewer, given only
the specification and the proposed change, worked concrete cases by hand and with small single
device runs. Figures are schematic (hand-written SPICE, ngspice 45, kit models), from hand runs on
2026-12-25 with the command named, passives nominal unless the sign-off is named.

.. list-table::
   :header-rows: 1
   :widths: 8 30 9 33 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - DR-13
     - Ready raised over one track-mode sample, 1.2 to 1.3 mV rms
     - serious
     - Cs bank of 15 units dropped in gears by the sequencer (k = 1/2, 1/4, 1/8.4, then 1/16),
       averaging from count 3: 592 uVrms at ready at 27 C (``python -m batteryref.noise --corner
       tt``), steady 227.6 uVrms. Still above 300 uVrms at ready (stated in the datasheet)
     - noise bench: vn_ready_uvrms and vn_cycle figures; own row noise_at_ready
   * - DR-14
     - Ramp cases cannot show that the trip is high enough
     - serious
     - The trip is measured on a staircase (detector bench, 30 mismatch samples at slow and
       fast) and against the supply at which VREF is valid (supply bench, whole circuit)
     - own rows monitor_trip_up, supply_margin; wake case park
   * - DR-15
     - Short decks read an unconverged averaging hold
     - moderate
     - held, tc and wake print the fixed point V_n + (1 - k)/k (V_n - V_n-1); wake judges its
       band and finals against it
     - held vref_fixed_v, tc tc_fixed_ppm, wake final_<case>_v
   * - DR-16
     - A stopped clock leaves ready high over a drooping hold
     - moderate
     - Clock watchdog in supply_mon: a timer charged in each phase and emptied in the other;
       a phase held too long clears mon_ok, so ready and avg fall (track mode): ready fell 6.1 us
       after the clock stopped low at fast (``python -m batteryref.wake --corner fast --case
       clkhalt``, before the S/H's final gear bank)
     - wake case clkhalt (clock stopped low 100 us with en high), every corner
   * - DR-17
     - Share switch steps the held output by -0.2 to -0.3 mV each cycle
     - moderate
     - Half-size dummies on both sides of the share switch and complementary gates from one
       NAND through equal stages; a spike under 0.1 ns remains at each share edge (design notes)
     - held ripple_avg_mv
   * - DR-18
     - TC margin 8 ppm/C at fast before layout
     - moderate
     - Bias current made flat over temperature (poly 68 kOhm, triode l = 1.75): 28.8 / 28.4 /
       29.8 ppm/C at tt / slow / fast (tc bench, sign-off header)
     - tc row at every corner
   * - DR-19
     - ``make test`` fails on a fresh clone (no pytest)
     - serious for users
     - The Makefile builds build/venv with what the project imports and runs Python from it;
       .ci/run calls ``make venv`` and ``make test``
     - .ci/run on a clean clone with an empty HOME
   * - DR-20
     - Noise bench reads capacitances from the schematic's text
     - moderate
     - C1, C2, Cs and Ch are read from the netlist the sign-off hands the bench
     - noise bench, tests/test_noise.py
   * - DR-21
     - Supply detector chatters at its trip
     - moderate
     - supply_mon's comparator switches its divider tap once ok: 36 to 40 mV of hysteresis (1.660 V up,
       1.620 to 1.624 V down with oa_out at 1.24 V, detector bench, tt, slow and fast)
     - wake case park (20 mV of 200 kHz ripple, ready must rise once); detector hyst_mv
   * - DR-22
     - Ready pulses over a dead output on a 1 ms ramp; ready falls after the clamp on disable
     - serious
     - Coarse detector with a PMOS ok side (low below its trip at any supply); fine comparator
       against oa_out late in p2; vref's clamp closes about 20 ns after en_sync falls. Wake
       judges every instant at which ready is high
     - own row ready_over_invalid (wake.ready_invalid_ns); tests/test_measure.py (a waveform
       with an early ready pulse)
   * - R1
     - Kickback on the 252 kOhm divider tap against a stiff oa_out: 25 to 50 mV of offset
     - serious
     - oa_out reaches the comparator through the same 251 kOhm and 1 pF as the tap
     - detector bench: trips within 4 mV of VREF/alpha at every corner
   * - R2
     - The fine comparator passes with oa_out low at 1.1 V; coarse fix not settled
     - serious
     - Coarse detector rebuilt before supply_mon (PMOS ok side); on a 1 ms ramp oa_out late in p2
       stays above 0.75 vdd from 0.9 V (fast) and 1.08 V (tt), below the coarse trips of 1.05
       and 1.22 V
     - wake ramp100, ramp300, ramp1000 at every corner
   * - R3
     - Coarse trip mismatch could pass 1.7 V at slow; no hysteresis
     - serious
     - The coarse trip now sits at 1.05 to 1.36 V, far below the fine trip, which sets the
       precise trip with hysteresis
     - monitor_trip_up (30 samples at slow and fast)
   * - R4
     - Minimum-length PMOS in supply_mon would break the sleep budget
     - moderate
     - Every logic device in supply_mon is L = 0.5 um; the divider's header is off while disabled
     - sleep bench at fast (idd_disabled)
   * - R5
     - On a 10 ms ramp at fast the static supply error takes half of the band
     - minor
     - Not simulated (a 10 ms whole-circuit transient is out of CI's reach); the supply bench
       measures VREF against supply directly, and the falling trip is held above the supply at
       which VREF is valid
     - supply_margin

Findings of the corner closure's whole runs
===========================================

These were found by the whole clean-clone CI runs of the corner closure and by the wake runs at the
three corners that followed (schematic, 2026-12-25; design notes, sections Crossings, Supply monitor
and Wake cases at the three corners).

.. list-table::
   :header-rows: 1
   :widths: 8 30 9 33 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - W1
     - Wake deck at a truncation tolerance of 7: the co-simulation stops on a time reversal in
       clkhalt, and ready falls with vdd and en steady (tt cold)
     - serious
     - The wake deck stays at ngspice's own tolerance: 3 overturned en_sync's latch (DR-23)
     - wake bench, every case at every corner
   * - W2
     - dis_p2: ready still high 1.29 ns after VREF leaves its band
     - serious
     - ready = seq_ready and rst_n and en (NAND3 in seq_switch): lead +23.1 / +22.7 us at fast /
       slow, no ready over an invalid VREF
     - own row ready_over_invalid; wake case dis_p2
   * - W3
     - Detector at slow: 4 of 30 mismatch samples toggle mon_ok twice
     - serious
     - supply_mon decides a few ns after clk falls and holds the result on dynamic nodes, with no
       bistable latch for the simulator to overturn: 60 of 60 samples make one rise and one fall
     - own row monitor_trip_up (30 samples at slow and fast)
   * - W4
     - Supply step 1.98 to 1.7 V in 1 us at fast: VREF up to 1.33 mV above its final value for
       about 5 us with ready high
     - serious
     - The averaging hold's pedestal was leakage off vref (about 10 pA at ff 85 C, times 16 by the
       averaging); S2 and S3 are PMOS only: peak 1.09 mV against the band's 1.24 mV, lead +28.1 us
     - wake case step, every corner
   * - W5
     - park at fast: ready 40.7 us after en with the supply 10 mV above the rising trip
     - minor
     - None needed: below 1.7 V no wake time is specified; park is judged on its lead, its invalid
       time and a single rise of ready
     - wake case park


Review of the drawn amplifier
=============================

One reviewer, given the specification and the changed part only (the four layout scripts, the
schematics they match, the drawn blocks' sign-off files, the layout keys and the benches that
changed), read the extraction and ran block benches and reduced decks at tt. L1 to L9 are that
review's findings. Figures are from `signoff sim` at tt on 2026-12-26 unless a run is named; the
extracted ones simulate sc_amp as Magic extracts it, with the other blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 30 9 33 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - L1
     - The tc and wake commands ran the extracted leaves inside sc_amp's schematic wiring, while
       the configuration said every bench simulates the extraction
     - moderate
     - Both list sc_amp, and batteryref.run leaves out a deck's include of a block that the netlist
       defines (found before the review reached it; the reviewer read the commit before the fix)
     - wake cold at tt on the extraction: final 1.24167 V, one sc_amp definition in the deck
   * - L2
     - 5.9 fF from p1eb to vbe1 along sc_amp's track bundle, estimated to move the held VREF by
       0.3 to 0.8 mV
     - moderate
     - None needed: the held deck with that coupling and the 6.6 fF from p1e to vbe2 taken out of
       the extraction moves VREF by +0.03 mV. The -0.81 mV from schematic to extraction comes
       mostly from the 1.18 fF between x and fb (Sfb's own strips), which adds to C2 in p2
     - held at tt: 1.24244 V schematic, 1.24163 V extracted, 1.24166 V without the two couplings
   * - L3
     - opamp_ac's follower rings near 6 MHz in the p2 state, so its slew figures are not slew
     - moderate
     - The follower runs in the p1 state, the only one in which the op-amp works at unity gain,
       and its slew is void unless the output has settled before each edge: 0.92 / 1.09 V/us up /
       down, no ringing (plotted). Settling in p2 stays judged by the held bench's residue
     - opamp_ac (signoff/opamp.toml) at every corner
   * - L4
     - The MIM overlap term (metal4 over metal3 inside Cc and Ccx) makes the extracted phase
       margin about 1.6 deg optimistic; the pending row misnamed where the 303 fF sits
     - minor
     - Pending row reworded (303 fF inside Ccx, 15 fF inside Cc); the term stays listed as a
       'tool:' row
     - pending extraction-mim-overlap; stability at every corner
   * - L5
     - x_feedback's 4 fF bound is looser than its comment's "1 fF more for the wiring"
     - minor
     - Comment corrected: the leaves hold 1.18 and 0.15 fF and the wiring none; the bound keeps
       the block under DR-18's 5 fF
     - sc_amp_coupling (signoff/sc_amp.toml)
   * - L6
     - The extraction counts x's diffusion twice on Sfb's dummies (a few fF of junction)
     - minor
     - None: a few fF on x to the supplies moves no row
     - reading of build/extracted/sc_amp.spice
   * - L7
     - layout/opamp.tcl claimed Mpd and Mcp on the common centroid; they are single units
     - minor
     - Comment corrected
     - reading of the script
   * - L8
     - sc_switches.tcl said nothing crosses x; sc_amp's vss column passes under it on metal1
     - minor
     - Comment corrected; the crossing is under 0.01 fF
     - reading of the script and the extraction
   * - L9
     - README and docs/review.md said nothing was drawn or that the benches simulate the schematic
     - minor
     - Both rewritten with the extracted run
     - README results table (docs/results.py)


Review of the drawn amplifier's landing
=======================================

.. list-table::
   :header-rows: 1
   :widths: 8 30 9 33 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - DR-23
     - en 50 ns before or after a clock fall, slow: ready 42.56 / 42.46 us
     - serious
     - Sequencer counts from en_sync and reads mon_ok; a lost first decision costs nothing: 32.55 us
       at worst
     - wake cases late_high, after_fall
   * - After DR-23
     - Clock stopped high, fast: ready back at restart, 30 us over an invalid VREF
     - moderate
     - A monitor drop after it passed restarts the count, edge or none
     - wake case clkhalt_high; Icarus bench cases 8 to 11
