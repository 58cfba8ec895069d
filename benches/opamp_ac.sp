opamp_ac: the op-amp alone: open-loop gain and GBW in p2, slew, input range, output swing, current
* The op-amp leaf, biased by a bench stand-in for bias_gen's interface (1 uA into a diode nfet
* W=1 L=2), phases held static through 1 kOhm in the p2 state (extra Miller capacitor out).
* Copy A (open loop): out returns to inn through 1 GOhm and inn is held by 1 F to 0.7 V, so the DC
*   point is the closed-loop one and the ac response above a few uHz is open loop. Load: the p2
*   load, C2 in series with C1 (0.9 pF) plus the S/H's Cs (0.43 pF), as one 1.35 pF MIM capacitor.
*   Its own supply source gives the op-amp's current.
* Copy B (unity follower, same load) in the p1 state, the only one in which the op-amp runs at unity
*   gain (extra Miller capacitor in; in the p2 state the follower rings near 6 MHz): a 0.7 -> 1.2 V
*   step through 1 kOhm with 1 ns edges for slew (the 0.76 to 1.04 V part of each edge), void
*   (-999) unless the output has settled within 1 mV before each edge; a DC sweep of its input for
*   the input range (DR-2).
* Copy C (gain of 2, 10 MOhm bench divider to vss): output swing, the highest out whose error
*   from 2 vin has grown by under 1 mV from its value at out = 1.0 V (open-loop gain still > ~60 dB).
* Figures: idd_ua, a0_db, gbw_p2_mhz, pm_ol_p2_deg (unity-gain margin, information only: in p2 the
* loop's feedback is ~1/11.5, see the stability bench), slew_up_vus, slew_dn_vus,
* cm_err_mv (worst |out - in| of the follower over 0.5 to 0.85 V: systematic offset included),
* out_max_v.
.param vdd=1.8
.include ../spice/opamp.spice
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vss vss 0 0
* bias stand-in: 1 uA into the interface's diode nfet
Ib vdd nb 1u
XMbd nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* p2 state: p1 low, p1b high
Vp1 p1s 0 0
Vp1b p1bs 0 {vdd}
Rp1 p1s p1 1k
Rp1b p1bs p1b 1k
* ---- copy A: open loop
Vcm cm 0 0.7 ac 1
Rcm cm inp 1k
Rf out inn 1G
Cf inn cmdc 1
Vcmdc cmdc 0 0.7
Xoa vdda vss inp inn out nb p1 p1b opamp
XCLa out vss sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83 $ 1.35 pF: the p2 load
* ---- copy B: follower, p1 state
Vq1 q1s 0 {vdd}
Vq1b q1bs 0 0
Rq1 q1s q1 1k
Rq1b q1bs q1b 1k
Vst st 0 dc 0.7 PULSE(0.7 1.2 1u 1n 1n 4u 10u)
Rst st fin 1k
Xfo vdd vss fin fout fout nb q1 q1b opamp
XCLb fout vss sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83 $ 1.35 pF
* ---- copy C: gain of 2
Vg2 g2 0 dc 0.6
Rg2 g2 gin 1k
Xg2 vdd vss gin gn gout nb p1 p1b opamp
Rga gout gn 10meg
Rgb gn vss 10meg
XCLc gout vss sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83 $ 1.35 pF
.control
set num_threads=1
op
let idd = -i(vdda)
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
ac dec 20 1 1G
let g = v(out)/v(inp)
let a0_db = -999
let gbw_p2 = -1e6
let ph_p2 = -999
meas ac a0_db find vdb(out) at=1
meas ac gbw_p2 when vdb(out)=0
let ph = 180/PI*cph(g)
meas ac ph_p2 find ph when vdb(out)=0
let gbw_p2_mhz = gbw_p2/1e6
let pm_ol_p2_deg = 180 + ph_p2
echo "a0_db = $&a0_db"
echo "gbw_p2_mhz = $&gbw_p2_mhz"
echo "pm_ol_p2_deg = $&pm_ol_p2_deg"
tran 2n 9u
let tup = 0
let tup2 = 0
let tdn = 0
let tdn2 = 0
meas tran tup when v(fout)=0.76 rise=1
meas tran tup2 when v(fout)=1.04 rise=1
meas tran tdn when v(fout)=1.14 fall=1
meas tran tdn2 when v(fout)=0.86 fall=1
let slew_up_vus = 0.28/(tup2-tup)/1e6
let slew_dn_vus = 0.28/(tdn2-tdn)/1e6
* Void unless settled before each edge
let lo_ptp = 0
let hi_ptp = 0
meas tran lo_ptp pp v(fout) from=0.8u to=0.99u
meas tran hi_ptp pp v(fout) from=4.8u to=4.99u
if lo_ptp > 1m
  let slew_up_vus = -999
end
if hi_ptp > 1m
  let slew_dn_vus = -999
end
echo "slew_up_vus = $&slew_up_vus"
echo "slew_dn_vus = $&slew_dn_vus"
dc vst 0.5 0.85 0.01
let e = abs(v(fout) - v(fin))
let cm_err_mv = 1000*vecmax(e)
echo "cm_err_mv = $&cm_err_mv"
dc vg2 0.5 0.9 0.002
let eg = abs(v(gout) - 2*v(gin) - (v(gout)[0] - 2*v(gin)[0]))
let okv = v(gout)*(eg lt 0.001)
let out_max_v = vecmax(okv)
echo "out_max_v = $&out_max_v"
.endc
.end
