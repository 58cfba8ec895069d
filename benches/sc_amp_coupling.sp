sc_amp_coupling: capacitance from x to plate B and to the output, every switch open
.param vdd=1.8
.include ../spice/opamp.spice
.include ../spice/sc_switches.spice
.include ../spice/cap_array.spice
.include ../spice/sc_amp.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* Bias stand-in: 1 uA into bias_gen's diode nfet
Ib vdd nb 1u
XMbd nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Open every switch
Vp1 p1 0 0
Vp1e p1e 0 0
Vp2 p2 0 0
Vp1b p1b 0 {vdd}
Vp1eb p1eb 0 {vdd}
Vp2b p2b 0 {vdd}

* Hold the lines at their p2 levels
Vvcm vcm 0 0.65
Vvbe1 vbe1 0 0.65
Vvbe2 vbe2 0 0.6
Vout oa_out 0 1.2
Vfb fb 0 1.2

* Hold x and the plates inside the block, where the switches leave them floating
Vx xdut.x 0 0.65
Vpa xdut.pa 0 0.6
Vpb xdut.pb 0 1.2

Xdut vdd vss vbe1 vbe2 vcm oa_out fb p1 p1b p1e p1eb p2 p2b nb sc_amp

.control
set num_threads=1

* Drive plate A, plate B, fb and oa_out in turn; x sinks the displacement current
alter @vpa[acmag] = 1
ac lin 1 1meg 1meg
let c_pa = imag(i(vx)) / (2 * pi * 1e6)
set c_pa_value = "$&c_pa"
alter @vpa[acmag] = 0
alter @vpb[acmag] = 1
ac lin 1 1meg 1meg
let c_pb = imag(i(vx)) / (2 * pi * 1e6)
set c_pb_value = "$&c_pb"
alter @vpb[acmag] = 0
alter @vfb[acmag] = 1
ac lin 1 1meg 1meg
let c_fb = imag(i(vx)) / (2 * pi * 1e6)
set c_fb_value = "$&c_fb"
alter @vfb[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1meg 1meg
let c_out = imag(i(vx)) / (2 * pi * 1e6)
let c_pa = $c_pa_value
let c_pb = $c_pb_value
let c_fb = $c_fb_value

* Compare plate B with its share of plate A
* 96 C1 units and 10 C2 units: what plate B holds beyond a tenth of plate A's per-unit capacitance
* is coupling from x to the plate B line.
let x_pb_excess_ff = (c_pb - c_pa * 10 / 96) * 1e15
let x_fb_ff = c_fb * 1e15
let x_feedback_ff = x_pb_excess_ff + x_fb_ff

* Drive oa_out alone
* The op-amp answers too: its output moves the tail under x's gate, which gives about -0.3 fF on
* the schematic and -1.3 fF extracted, where the op-amp's own wiring holds 10 fF from x to the
* tail. No row is set on it, since it is no capacitance of the wiring.
let x_out_ff = c_out * 1e15
let c1_pf = c_pa * 1e12
let c2_pf = c_pb * 1e12
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "x_pb_excess_ff = $&x_pb_excess_ff"
echo "x_fb_ff = $&x_fb_ff"
echo "x_feedback_ff = $&x_feedback_ff"
echo "x_out_ff = $&x_out_ff"
.endc
.end
