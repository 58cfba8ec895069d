x_coupling: capacitance from x to plate B and fb, switches open
.param vdd=1.8
.include ../spice/sc_switches.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* Open every switch
Vp1 p1 0 0
Vp1e p1e 0 0
Vp2 p2 0 0
Vp1b p1b 0 {vdd}
Vp1eb p1eb 0 {vdd}
Vp2b p2b 0 {vdd}

* Hold the lines at their p2 levels; drive pb and fb together
Vx x 0 0.65
Vvbe1 vbe1 0 0.65
Vvbe2 vbe2 0 0.6
Vpa pa 0 0.6
Vpb pb 0 1.2 ac 1
Vfb fb 0 1.2 ac 1

Xsw vdd vss x fb pa pb vbe1 vbe2 p1 p1b p1e p1eb p2 p2b sc_switches

.control
set num_threads=1
ac lin 1 1meg 1meg

* Take the displacement current that x sinks into Vx
let x_feedback_ff = imag(i(vx)) / (2 * pi * 1e6) * 1e15
echo "x_feedback_ff = $&x_feedback_ff"
.endc
.end
