cap_ratio: C1, C2 and their ratio, cap_array alone
.include ../spice/cap_array.spice

* Hold x, drive one plate
Xdut x pa pb vss cap_array
Vss vss 0 0
Vx x 0 dc 0.7
Vpa pa 0 dc 0.7 ac 1
Vpb pb 0 dc 0.7 ac 0

.control
set num_threads=1

* Measure C1, then C2
ac lin 1 100k 100k
let c1 = abs(imag(vx#branch)) / (2 * pi * 100k)
set c1_f = "$&c1"
alter @vpa[acmag] = 0
alter @vpb[acmag] = 1
ac lin 1 100k 100k
let c2 = abs(imag(vx#branch)) / (2 * pi * 100k)
let c1 = $c1_f

* Compare C2 with C1's share
* 96 C1 units and 10 C2 units: what C2 holds beyond a tenth of C1's per-unit capacitance is
* coupling from x to plate B alone.
let excess = c2 - c1 * 10 / 96
let c1_pf = c1 * 1e12
let c2_pf = c2 * 1e12
let ratio = c1 / c2
let excess_ff = excess * 1e15
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "ratio = $&ratio"
echo "x_pb_excess_ff = $&excess_ff"
.endc
.end
