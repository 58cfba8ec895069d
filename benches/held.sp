held: batteryref whole circuit at one corner: held VREF at the end of the hold phase, supply current
* The whole circuit (every analog block as transistors) with the sequencer co-simulated in Icarus
* (d_cosim), woken by en at 2.3 us and run for 13 clock cycles: track mode, ready, then averaging.
* Supply through 0.5 Ohm; clock (200 kHz, 2 ns edges) and en through 1 kOhm; vref carries the
* ADC reference buffer's 2 pF input (kit MIM), ready a 50 fF gate load. vdd_seq carries a stand-in
* for the sequencer's synthesised cells (1 pF of decoupling, 10 MOhm for their current) until
* their transistor netlist exists (DR-9).
* Prints idd_ua (mean supply current over the three whole clock periods 51 to 66 us); the post
* script (batteryref.held) reads held.raw and prints vref_v, the held value at the end of the last
* hold phase, with the ready time, the ripple in each S/H mode (DR-3) and the p2 residue (DR-7).
.include ../spice/sc_amp.spice
.include ../spice/batteryref.spice
.param vdd=1.8
* KLU: the same VREF within 0.01 mV, about a fifth less run time (held, 30 us at tt)
.option method=gear klu

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vclk clks 0 PULSE(0 {vdd} 1u 2n 2n 2.498u 5u)
Rclk clks clk 1k
Ven ens 0 PWL(0 0 2.3u 0 2.302u {vdd})
Ren ens en 1k

Xdut vdd 0 clk en vref ready rst_n mon_ok seq_ready seq_avg seq_gear1 seq_gear2 seq_gear3 vdd_seq batteryref
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.16 L=31.16
XCrdy ready 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCseq vdd_seq 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Rseq vdd_seq 0 10meg

* The sequencer: inputs read at vdd/2, outputs with 2 ns edges through 1 kOhm into seq_switch's
* transistor buffers.
Aadc [clk rst_n mon_ok] [dclk drst dok] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
Aseq [dclk drst dok] [drdy davg dg1 dg2 dg3] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1n
Adac [drdy davg dg1 dg2 dg3] [seq_ready_s seq_avg_s seq_gear1_s seq_gear2_s seq_gear3_s] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
Rrdy seq_ready_s seq_ready 1k
Ravg seq_avg_s seq_avg 1k
Rg1 seq_gear1_s seq_gear1 1k
Rg2 seq_gear2_s seq_gear2 1k
Rg3 seq_gear3_s seq_gear3 1k

.tran 2n 68u 0 20n

.control
save v(vref) v(en) v(ready) v(vdd) i(Vsup) v(xdut.sh) v(xdut.p2) v(xdut.oa_out) v(xdut.avg) v(mon_ok) v(xdut.coarse_ok) v(rst_n)
run
meas tran idd_avg avg i(Vsup) from=51u to=66u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
write held.raw v(vref) v(en) v(ready) v(vdd) v(xdut.sh) v(xdut.p2) v(xdut.oa_out) v(xdut.avg) v(mon_ok) v(xdut.coarse_ok) v(rst_n)
.endc
.end
