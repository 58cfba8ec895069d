* sc_amp: the switched-capacitor amplifier of batteryref (a parent: wiring only).
*
* p1 (auto-zero): the op-amp in unity feedback through Sfb, out = x = vcm + Vos; plates A (C1) and
*   B (C2) sit on vbe1, so C1 and C2 store VBE1 against VBE1 + Vos.
* p2 (amplify): Sfb opens first (on p1e, bottom-plate clocking), plate A steps to vbe2, plate B goes
*   to the output: charge at x gives out = VBE1 + (C1/C2) dVBE, free of Vos and of any source in
*   series with vcm (architecture.md, Principle).
* vcm reaches the op-amp's + gate and nothing else (DR-1): plate B samples vbe1, not vcm.
* oa_out (op-amp output) and fb (the feedback side of the switches) are separate pins, joined at
* the top, so that the stability bench can open the loop between them.
*
* Ports: vdd vss vbe1 vbe2 vcm oa_out fb p1 p1b p1e p1eb p2 p2b nb
.subckt sc_amp vdd vss vbe1 vbe2 vcm oa_out fb p1 p1b p1e p1eb p2 p2b nb
Xoa vdd vss vcm x oa_out nb p1 p1b opamp
Xsw vdd vss x fb pa pb vbe1 vbe2 p1 p1b p1e p1eb p2 p2b sc_switches
Xca x pa pb vss cap_array
.ends sc_amp
