seq_cosim: phase_gen, seq_switch and the co-simulated sequencer (Icarus through d_cosim)
* en rises at 10 us, a stand-in for coarse_ok and mon_ok at 12 us (both through 1 kOhm, 2 ns edges); clk 200 kHz
* with 2 ns edges through 1 kOhm. nb: 1 uA into a W 1 L 2 bias diode from 12 us (a bias_gen
* stand-in, nb at vss before). The sequencer (rtl/sequencer.sv, compiled to
* build/rtl/sequencer.vvp) runs in Icarus: one input vector [clk rst_n mon_ok] through adc_bridge, one
* output vector [ready avg gear1 gear2 gear3] through dac_bridge, 1 kOhm and the clamped buffers
* of seq_switch. Bridge edges and thresholds are set explicitly. Each phase is loaded by 50 fF of
* kit MIM, ready and avg by 50 fF, each gear line by 20 fF, the sequencer's domain vdd_seq by 1 pF
* and 10 MOhm (a stand-in for its cells).
* Prints ready_us, avg_us, gear1_us, gear2_us and gear3_us (each crossing vdd/2, from en crossing
* vdd/2), rst_n_us, ready_early_max_v and gear_early_max_v (ready's and gear1's highest level
* before rst_n rises), nonoverlap_ns, sh_to_p2_ns, p1e_lead_ns (in the cycle after 30 us), idd_na
* (mean supply current over one whole clock period before en, 3 to 8 us), vdd_seq_off_v (the
* domain's supply before en) and vdd_seq_on_v (at 40 us).
.include ../spice/phase_gen.spice
.include ../spice/seq_switch.spice
.param vdd=1.8

Vdd vdd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} 1u 2n 2n 2.498u 5u)
Rclk clks clk 1k
Ven ens 0 PWL(0 0 10u 0 10.002u {vdd})
Ren ens en 1k
Vbok boks 0 PWL(0 0 12u 0 12.002u {vdd})
Rbok boks ok 1k
Ibias vdd nb PWL(0 0 12u 0 12.2u 1u)
XMbias nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Rnb nb 0 100meg

Xpg vdd 0 clk en nb en_sync p1 p1b p1e p1eb p2 p2b sh shb shr shrb phase_gen
XC1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2 p1b 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3 p1e 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4 p1eb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC5 p2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC6 p2b 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC7 sh 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC8 shb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC9 shr 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC10 shrb 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

Xss vdd 0 en_sync ok ok seq_ready seq_avg seq_gear1 seq_gear2 seq_gear3 vdd_seq rst_n ready avg
+ gear1 gear2 gear3 en seq_switch
XCseq vdd_seq 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* stand-in for the sequencer cells' own current (0.18 uA on); lets vdd_seq fall while the header is off
Rseq vdd_seq 0 10meg
XCrdy ready 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCavg avg 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCg1 gear1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCg2 gear2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCg3 gear3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* the sequencer: inputs read at vdd/2 (no unknown band, so an edge is one event), outputs with 2 ns edges
Aadc [clk rst_n ok] [dclk drst dok] seq_in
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

.tran 0.5n 72u 0 2n

.control
save i(Vdd) v(vdd) v(en) v(en_sync) v(rst_n) v(ready) v(avg) v(gear1) v(gear2) v(gear3) v(seq_ready) v(vdd_seq) v(p1) v(p1e) v(p2) v(sh)
run
let vh = mean(v(vdd))/2
meas tran idd_avg avg i(Vdd) from=3u to=8u
meas tran t_en when v(en)=$&vh rise=1
meas tran t_rst when v(rst_n)=$&vh rise=1
meas tran t_rdy when v(ready)=$&vh rise=1
meas tran t_avg when v(avg)=$&vh rise=1
meas tran t_g1 when v(gear1)=$&vh rise=1
meas tran t_g2 when v(gear2)=$&vh rise=1
meas tran t_g3 when v(gear3)=$&vh rise=1
meas tran gear_early_max max v(gear1) from=0 to=$&t_rst
meas tran rdy_early max v(ready) from=0 to=$&t_rst
meas tran vseq_off avg v(vdd_seq) from=1u to=9u
meas tran vseq_on find v(vdd_seq) at=40u
meas tran p1f when v(p1)=$&vh fall=1 from=30u
meas tran p1ef when v(p1e)=$&vh fall=1 from=30u
meas tran p2r when v(p2)=$&vh rise=1 from=30u
meas tran sh_f when v(sh)=$&vh fall=1 from=30u
meas tran p2f when v(p2)=$&vh fall=1 from=30u
meas tran p1r when v(p1)=$&vh rise=1 from=30u
let idd_na = -idd_avg*1e9
let ready_us = (t_rdy - t_en)*1e6
let avg_us = (t_avg - t_en)*1e6
let gear1_us = (t_g1 - t_en)*1e6
let gear2_us = (t_g2 - t_en)*1e6
let gear3_us = (t_g3 - t_en)*1e6
let gear_early_max_v = gear_early_max
let rst_n_us = (t_rst - t_en)*1e6
let ready_early_max_v = rdy_early
let vdd_seq_off_v = vseq_off
let vdd_seq_on_v = vseq_on
let no12 = p2r - p1f
let no21 = p1r - p2f
let nonoverlap_ns = no12*1e9
if no21 lt no12
  let nonoverlap_ns = no21*1e9
end
let sh_to_p2_ns = (p2f - sh_f)*1e9
let p1e_lead_ns = (p1f - p1ef)*1e9
echo "ready_us = $&ready_us"
echo "avg_us = $&avg_us"
echo "gear1_us = $&gear1_us"
echo "gear2_us = $&gear2_us"
echo "gear3_us = $&gear3_us"
echo "gear_early_max_v = $&gear_early_max_v"
echo "rst_n_us = $&rst_n_us"
echo "ready_early_max_v = $&ready_early_max_v"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "sh_to_p2_ns = $&sh_to_p2_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "idd_na = $&idd_na"
echo "vdd_seq_off_v = $&vdd_seq_off_v"
echo "vdd_seq_on_v = $&vdd_seq_on_v"
.endc
.end
