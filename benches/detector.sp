detector: supply_mon's trip, the supply stepped slowly up and down through it
* bias_gen and supply_mon on one supply; oa_out from a source at vref_level (the held VREF)
* through 1 kOhm, as the op-amp's output late in p2; clk, p1 and p2 from sources with 2 ns edges
* through 1 kOhm, timed as phase_gen times them (p2 is the clock delayed by 150 ns, p1 its
* complement with 20 ns of non-overlap). vdd climbs from v_lo to v_hi in steps
* of v_step, one clock cycle each (the step lands in p1, 3 us before the decision), then falls
* back the same way. The supply starts at v_lo with en high from the start.
* The post script (batteryref.detector) reads detector.raw and prints the trips.
.include ../spice/bias_gen.spice
.include ../spice/supply_mon.spice
.param vdd=1.8
.param v_lo=1.60 v_hi=1.70 v_step=0.01 vref_level=1.24
.param n_up={floor((v_hi - v_lo)/v_step + 0.5)}
.param t_top={5.5u + n_up*5u}
.param t_stop={t_top + n_up*5u + 10u}
.option method=gear
.csparam t_stop={t_stop}

* staircase: one step a cycle, each with a 100 ns edge, at 0.5 us into the cycle (inside p1)
Bsup vsup 0 V = {v_lo} + {v_step}*(min(time, {t_top}) > 5.5u ? floor((min(time, {t_top}) - 5.5u)/5u) + min(1, (min(time, {t_top}) - 5.5u - 5u*floor((min(time, {t_top}) - 5.5u)/5u))/100n) : 0) - {v_step}*(time > {t_top} ? floor((time - {t_top})/5u) + min(1, (time - {t_top} - 5u*floor((time - {t_top})/5u))/100n) : 0)
Rsup vsup vdd 0.5
Vclkp clkp 0 PULSE(0 1 1u 2n 2n 2.498u 5u)
Vp2p p2p 0 PULSE(0 1 1.15u 2n 2n 2.498u 5u)
Vp1p p1p 0 PULSE(0 1 3.672u 2n 2n 2.456u 5u)
Bclk clks 0 V = v(vdd) * v(clkp)
Bp2 p2s 0 V = v(vdd) * v(p2p)
Bp1 p1s 0 V = v(vdd) * v(p1p)
Rclk clks clk 1k
Rp2 p2s p2 1k
Rp1 p1s p1 1k
Ren vdd en_sync 1k
Voa oas 0 {vref_level}
Roa oas oa_out 1k

Xbias vdd 0 en_sync pb nb coarse_ok bias_gen
Xmon vdd 0 en_sync coarse_ok oa_out clk p1 p2 pb mon_ok supply_mon
* loads: the op-amp tail mirror on nb, seq_switch's NAND on mon_ok
XLn1 vdd nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLn2 vdd nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cmon mon_ok 0 5f

.control
save v(vdd) v(xmon.ok) v(mon_ok) v(coarse_ok) v(p2) v(xmon.vdiv) v(xmon.oaf) v(xmon.ev)
tran 5n $&t_stop 0 20n
write detector.raw v(vdd) v(xmon.ok) v(mon_ok) v(coarse_ok) v(p2) v(xmon.vdiv) v(xmon.oaf) v(xmon.ev)
.endc
.end
