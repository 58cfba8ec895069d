* opamp: two-stage Miller op-amp of the switched-capacitor amplifier (sc_amp).
*
* Stage 1: pfet_01v8_lvt pair (inputs near 0.5 to 0.85 V at every corner, DR-2) into an NMOS
* mirror. Stage 2: cascoded NMOS common source with a PMOS current-source load (A0 ~100 dB, so
* that the p2 loop, feedback ~1/11, keeps >= 70 dB at low frequency: DR-5).
* Compensation: Cc (always in) with a nulling resistor Rz; during p1 an extra Miller capacitor
* Ccx (with its own zero resistor Rx) is switched in parallel, so that the unity-gain auto-zero
* loop, loaded by C1 + C2 (11 pF) returning through vbe1, keeps its phase margin (DR-4); in p2
* (feedback factor ~1/11.6) Cc alone sets GBW, ~30 MHz, so that the ~0.5 V amplify step settles
* to 0.1 mV in about 1 us, before the S/H joins at 1.2 us (DR-7). Ccx also narrows the p1 noise
* band (DR-8).
* Bias: nb is the gate of a diode nfet W=1 L=2 at 1.0 uA (bias_gen); W=1 L=2 units copy it.
* With nb at vss every branch is off and the op-amp draws only leakage.
* Currents at tt: 2 uA bias + 2 uA cascode bias + 8 uA tail + 20 uA second stage = 32 uA.
*
* Ports: vdd vss inp (non-inverting, vcm) inn (inverting, X) out nb p1 p1b (extra Miller in p1)
.subckt opamp vdd vss inp inn out nb p1 p1b

* ---- bias: 2 uA from two nb units into the PMOS diode that sets the PMOS mirror
XMb1 pg nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit matched to bias_gen's diode: 1 uA
XMb2 pg nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ second unit: 2 uA in the PMOS diode
XMpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit, 2 uA: W/L 2 keeps Vdsat near 0.1 V, L=4 for stage-2 gain at out = 1.25 V
* ---- tail: four PMOS units, 8 uA (slew 8 uA / Cc)
XMt1 tail pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XMt2 tail pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XMt3 tail pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XMt4 tail pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
* ---- input pair: lvt for headroom at ss/-20 C (source ~1.5 V at vcm 0.78 V, 1.7 V supply);
* W=64 L=4 a side, in four fingers each for an interdigitated layout: weak inversion (gm/Id ~14)
* for gm and offset, L=4 for output resistance (stage-1 gain ~45 dB).
* The pair sits in an n-well of its own, tied to tail: with the well on vdd, a rising supply
* pushed charge through the well into x while x floated in p2 (VREF 4 to 5 mV low during a
* 300 us supply ramp, 15 mV during a 100 us one); on tail the error is about 12 times smaller,
* and the pair's body effect (and its share of mismatch) is gone.
XM1a n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ + side finger 1 of 4
XM1b n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ + side finger 2 of 4
XM1c n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ + side finger 3 of 4
XM1d n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ + side finger 4 of 4
XM2a d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ - side finger 1 of 4
XM2b d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ - side finger 2 of 4
XM2c d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ - side finger 3 of 4
XM2d d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ - side finger 4 of 4
* ---- mirror load: long L for low gds (VA ~45 V) and low mismatch; Vgs ~0.8 V keeps the pair's
* drains below their gates + |Vt|. W=4 a side in two W=2 fingers, interdigitated in the layout.
XM3a d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode side, finger 1 of 2
XM3b d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode side, finger 2 of 2
XM4a n1 d2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ output side, finger 1 of 2
XM4b n1 d2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ output side, finger 2 of 2
* ---- stage 2: NMOS common source, 20 uA, four W=10 L=4 fingers: gm ~290 uS, L=4 for gain
XM6a oc n1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ finger 1 of 4
XM6b oc n1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ finger 2 of 4
XM6c oc n1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ finger 3 of 4
XM6d oc n1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ finger 4 of 4
* NMOS cascode over XM6: its gds (0.9 uS) would else halve stage-2 gain; L=0.5 W=40 in weak
* inversion needs only ~0.45 V of gate drive, so out still reaches ~0.4 V (p1 needs 0.5 V).
XM7a out ncas oc vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ cascode finger 1 of 4
XM7b out ncas oc vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ cascode finger 2 of 4
XM7c out ncas oc vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ cascode finger 3 of 4
XM7d out ncas oc vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ cascode finger 4 of 4
* cascode bias: one PMOS unit (2 uA) into a long diode: Vcas ~ Vgs(M7) + 0.25 V for XM6's Vds
XMcp ncas pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XMcb ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=1 L=6 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ W/L 1/6: ~0.3 V above M7's Vgs
* ---- stage-2 load: ten PMOS units, 20 uA; Vdsat ~0.15 V leaves out up to vdd - 0.3 V; L=4 so
* that its gds, not the cascoded NMOS side, sets stage-2 gain (~55 dB) at out ~1.25 V in p2
XM5a out pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XM5b out pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XM5c out pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XM5d out pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XM5e out pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XM5f out pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XM5g out pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XM5h out pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XM5i out pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
XM5j out pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ PMOS unit 2 uA
* ---- compensation
* Rz ~5 kOhm (> 1/gm6 ~3.4 kOhm) moves the Miller zero into the left half plane.
XRz n1 nz vss sky130_fd_pr__res_high_po_0p35 L=4 $ ~5 kOhm (0.95 kOhm + ~1 kOhm/um at 0.35 um wide)
* Cc = 0.3 pF: p2 GBW ~30 MHz (gm1 ~56 uS); the p2 loop (feedback ~1/11.6, S/H in track) crosses
* at 2.1 to 3.2 MHz with 78 to 87 deg. The closed p2 loop's tau is ~0.1 us with an ideal vbe2 and
* ~0.12 us with Q2 and SA2 in C1's return path, so the 0.5 V step is within 0.1 mV in ~1 us at
* every corner if vbe2 carries no decoupling; with ptat_core's 30 pF on vbe2, vbe2's own recovery
* from C1's charge (~0.3 us) still leaves 0.5 to 4 mV at 1.2 us. 1.1 pF (GBW 7 MHz) gave tau
* 0.26 us and 10 mV left when sh joined. Slew 8 uA/0.3 pF = 27 V/us.
* The price is p2 noise bandwidth: .noise at oa_out in p2 (1 kHz to 1 GHz, tt) ~480 -> ~660 uV.
* Rz (above) now puts the Miller zero near 300 MHz: out of the way, kept as the nulling resistor.
XCc out nz sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 $ 0.3 pF main Miller capacitor: p2 settling (DR-7)
* Ccx = 6.5 pF, in during p1 only: the unity-gain p1 loop, loaded by C1 + C2 returning through
* vbe1, crosses near 1.0 MHz (Cc + Ccx = 6.8 pF; with Cc alone it would cross several times
* higher) (DR-4, DR-8). Rx (~7 kOhm) plus the switch puts this branch's zero in the left half
* plane near the second pole: +6 to +10 deg of p1 margin.
XSxn nz p1 ncy vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ carries nz (~0.5 to 0.7 V); its Ron adds to Rx
XSxp nz p1b ncy vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ PMOS half for the fast corner
XRx ncy ncx vss sky130_fd_pr__res_high_po_0p35 L=6 $ ~7 kOhm: p1 branch zero resistor
* Four units of 28.42 um (the kit's MIM is 30 um at most) give the model's value of one 57 um plate.
XCcxa out ncx sky130_fd_pr__cap_mim_m3_1 W=28.42 L=28.42 $ 1.63 pF, unit 1 of 4 of Ccx (6.5 pF, p1)
XCcxb out ncx sky130_fd_pr__cap_mim_m3_1 W=28.42 L=28.42 $ unit 2 of 4
XCcxc out ncx sky130_fd_pr__cap_mim_m3_1 W=28.42 L=28.42 $ unit 3 of 4
XCcxd out ncx sky130_fd_pr__cap_mim_m3_1 W=28.42 L=28.42 $ unit 4 of 4
.ends opamp
