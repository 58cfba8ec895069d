* sample_hold: the held output of batteryref, refreshed once a clock cycle.
*
* Track mode (avg low): during sh (the late part of p2) the hold node vref is joined to the
* op-amp output, so it follows the fresh result each cycle and settles in one cycle after wake.
* Averaging mode (avg high): during sh the sampling capacitor Cs alone samples oa_out; during shr
* (inside p1, after sh) Cs shares charge with the hold node, so each cycle moves vref by
* k = Cs/(Cs + Ch + Cload) of the difference: a first-order average over about 1/k cycles that
* divides the sampled noise by sqrt((2 - k)/k). k = 1/16 divides by 5.6 (DR-8).
* Cload is the 2 pF input of the ADC's reference buffer, outside this block.
* While en_sync is low, vref and Cs are clamped to vss and every switch is open.
*
* Gear bank (DR-13): Cs is a bank of 15 units of 0.2 pF. The sequencer's gear lines drop groups
* of units in turn, so that the average starts as a running mean and ends at k = 1/16:
*   gear lines low     15 units, k = 1/2    (also in track mode, so the bank holds the last sample)
*   gear1 high          5 units, k = 1/4    (drops cs_g1, 10 units)
*   gear2 high          2 units, k = 1/8.4  (drops cs_g2, 3 units)
*   gear3 high          1 unit,  k = 1/16   (drops cs_g3, 1 unit)
*
* Ports: vdd vss oa_out sh shb shr shrb avg gear1 gear2 gear3 en_sync -> vref
.subckt sample_hold vdd vss oa_out sh shb shr shrb avg gear1 gear2 gear3 en_sync vref

* ---- control logic: trk = sh & !avg (track switch), sha = shr & avg (share switch)
* Minimum-size gates at L = 0.15, for edges near 0.1 ns. Their PMOS are hvt: with standard ones
* the S/H's gates drew about 220 nA while disabled at ff 85 C (sleep bench, fast), 1.5 nA with hvt.
Xiavg_n avgb avg vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xiavg_p avgb avg vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
Xien_n enb en_sync vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xien_p enb en_sync vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
* A switch and its dummies take their charge back only if the true and complement gates move
* together: each pair comes from one NAND, the true gate through an always-on transmission gate and
* an inverter, the complement through two inverters, so that both paths are two stages long. The
* two edges still differ by some tens of ps, which leaves a spike of 0.2 to 0.3 mV on vref,
* shorter than 0.1 ns, at each edge of the share (held bench). Slower edges split the channel
* charge of S3 by the two capacitances, which the dummies do not follow (-86 uV a share at tt with
* L = 2 drivers), and L = 0.5 drivers gave a larger spike (0.42 mV at tt).
* trkn = NAND(sh, avgb): trk = !trkn, trkb = trkn
Xtna1 trkn sh tn1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair at 2x
Xtna2 tn1 avgb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair at 2x
Xtpa1 trkn sh vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
Xtpa2 trkn avgb vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
Xttg_n trkn vdd trkt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ always-on gate: one stage of delay
Xttg_p trkn vss trkt vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ always-on gate
Xtin_n trk trkt vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xtin_p trk trkt vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
Xtic_n trki trkn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xtic_p trki trkn vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
Xtib_n trkb trki vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xtib_p trkb trki vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
* shan = NAND(shr, avg): sha = !shan, shab = shan
Xsna1 shan shr sn1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair at 2x
Xsna2 sn1 avg vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ series pair at 2x
Xspa1 shan shr vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
Xspa2 shan avg vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
Xstg_n shan vdd shat vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ always-on gate: one stage of delay
Xstg_p shan vss shat vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ always-on gate
Xsin_n sha shat vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xsin_p sha shat vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
Xsic_n shai shan vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xsic_p shai shan vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
Xsib_n shab shai vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xsib_p shab shai vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
* S1's gates: sh and shb arrive with edges of a few ns, over which the channel charge of S1
* drains mostly into the driven oa_out, and its dummy then takes back more than Cs was given (about
* 0.3 mV on one unit at tt). Two local inverters on each sharpen the edges, which split the charge
* evenly: s1 follows sh, s1b follows shb.
Xs1a_n s1i sh vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xs1a_p s1i sh vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
Xs1b_n s1 s1i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xs1b_p s1 s1i vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
Xs1c_n s1bi shb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xs1c_p s1bi shb vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
Xs1d_n s1b s1bi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xs1d_p s1b s1bi vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
* gear complements for the NMOS halves of the select switches
Xig1_n gear1b gear1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xig1_p gear1b gear1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
Xig2_n gear2b gear2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xig2_p gear2b gear2 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges
Xig3_n gear3b gear3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
Xig3_p gear3b gear3 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for equal edges

* ---- switches with half-size dummies (DR-17); S2 and S3, on vref, are PMOS only
* Each floating side of a switch carries a dummy of half its size, gated in antiphase, with its
* source and drain on that side: the dummy gives back the channel and overlap charge that the
* switch takes from that side, at turn-on and at turn-off. Every half of a switch is two unit
* devices in parallel and every dummy one such unit, so that the dummy is exactly half of it (a
* narrower device would have another threshold). The lvt PMOS halves carry 1.2 V at the slow
* corner (Vsg 1.2 to 1.25 V). S2 and S3 have no NMOS half: at ff 85 C each NMOS diffusion on vref
* leaked 1.5 to 3 pA to the substrate, about 10 pA in all, and at k = 1/16 the hold settles
* I T / Cs (0.3 mV) below its sample, more at low supply. The lvt PMOS units leak into vref
* instead and about balance the clamp.

* S1: Cs samples oa_out during sh (both modes). Ron ~5 kOhm: 3 pF (15 units) settle in ~15 ns
Xs1na oa_out s1 cs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
Xs1nb oa_out s1 cs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
Xs1pa oa_out s1b cs vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit, lvt, L at its minimum 0.35
Xs1pb oa_out s1b cs vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
Xd1n cs s1b cs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dummy, half of S1's NMOS
Xd1p cs s1 cs vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dummy, half of S1's PMOS

* S2: track switch, vref on oa_out while sh & !avg; oa_out is driven, so only vref has dummies
Xs2pa oa_out trkb vref vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
Xs2pb oa_out trkb vref vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
Xd2p vref trk vref vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dummy, half of S2's PMOS

* S3: share switch, Cs onto the hold node during shr & avg; both sides float, both get dummies
Xs3pa cs shab vref vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
Xs3pb cs shab vref vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ unit
Xd3pc cs sha cs vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dummy on cs, half of S3's PMOS
Xd3pv vref sha vref vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dummy on vref, half of S3's PMOS

* ---- gear selects: group cs_gN is on cs while gearN is low
* The lines move on a clock edge, while S1 and S3 are open; the next sh samples cs afresh, so a
* select's charge never reaches vref. Ron ~5 kOhm: 2 pF (cs_g1) settle in ~10 ns.
Xg1n cs gear1b cs_g1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pulls the group to vss with the clamp
Xg1p cs gear1 cs_g1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ lvt half carries 1.2 V
Xg2n cs gear2b cs_g2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pulls the group to vss with the clamp
Xg2p cs gear2 cs_g2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ lvt half carries 1.2 V
Xg3n cs gear3b cs_g3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pulls the group to vss with the clamp
Xg3p cs gear3 cs_g3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ lvt half carries 1.2 V

* ---- clamps while disabled: long L to keep their off-leakage (they hold 1.2 V while enabled)
* far below the ~10 pA that would droop the 3 pF hold node by 17 uV a cycle. The gear lines are
* low while disabled, so the whole bank sits on cs and its clamp.
* vref's clamp closes about 20 ns after en_sync falls, so that ready (four gates from en_sync in
* seq_switch) is low before vref leaves its band; it opens at once when en_sync rises.
Xedp enbd en_sync vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L 4: slow rise of the clamp's gate
Xedn enbd en_sync vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ fast fall: the clamp opens with en_sync
XCed enbd vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 50 fF: 20 ns to the clamp's threshold at tt
Xclv vref enbd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=1: low leakage, 3 pF to 0 in < 1 us
Xclc cs enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=1: low leakage, the 3 pF bank to 0 in < 1 us

* ---- capacitors (kit MIM, about 2 fF/um2)
* Ch = 1 pF: with the 2 pF load, 3 pF hold node; kT/C of 37 uV at 85 C, and droop margin.
XCh vref vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 $ 1.00 pF hold capacitor
* Cs unit = (Ch + 2 pF)/15 = 0.2 pF, so k = 1/16 with one unit; 15 units give k = 1/2.
XCs0 cs vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit, always on cs
XCs1 cs_g3 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs2 cs_g2 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs3 cs_g2 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs4 cs_g2 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs5 cs_g1 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs6 cs_g1 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs7 cs_g1 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs8 cs_g1 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs9 cs_g1 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs10 cs_g1 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs11 cs_g1 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs12 cs_g1 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs13 cs_g1 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit
XCs14 cs_g1 vss sky130_fd_pr__cap_mim_m3_1 W=9.86 L=9.86 $ 0.2 pF unit

Cw_cs cs vss 5f $ estimated wire load
Cw_cs_g1 cs_g1 vss 10f $ estimated wire load
Cw_cs_g2 cs_g2 vss 5f $ estimated wire load
Cw_cs_g3 cs_g3 vss 2f $ estimated wire load
Cw_vref vref vss 15f $ estimated wire load: vref runs to the pin
.ends sample_hold
