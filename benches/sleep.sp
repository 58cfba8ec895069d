sleep: batteryref whole circuit disabled with the 200 kHz clock running: supply current
* en held low; the clock runs (2 ns edges through 1 kOhm), so the part toggles only its first
* clock gate. Circuit, loads and sequencer co-simulation are those of the held bench; vdd_seq
* carries the stand-in for the sequencer's cells (1 pF, 10 MOhm) behind the header, until their
* transistor netlist exists (DR-9: that netlist is still to be added to this bench).
* Prints idd_na: mean supply current over the four whole clock periods 21 to 41 us (taken from a
* transient, not an operating point), and vref_off_mv, vref while disabled (clamped to vss).
.include ../spice/sc_amp.spice
.include ../spice/batteryref.spice
.param vdd=1.8
.option method=gear

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vclk clks 0 PULSE(0 {vdd} 1u 2n 2n 2.498u 5u)
Rclk clks clk 1k
Ven ens 0 0
Ren ens en 1k

Xdut vdd 0 clk en vref ready rst_n mon_ok seq_ready seq_avg seq_gear1 seq_gear2 seq_gear3 vdd_seq batteryref
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.16 L=31.16
XCrdy ready 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCseq vdd_seq 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Rseq vdd_seq 0 10meg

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

.tran 2n 42u 0 10n

.control
save i(Vsup) v(vref)
run
meas tran idd_avg avg i(Vsup) from=21u to=41u
meas tran vref_off avg v(vref) from=21u to=41u
let idd_na = -idd_avg*1e9
let vref_off_mv = vref_off*1e3
echo "idd_na = $&idd_na"
echo "vref_off_mv = $&vref_off_mv"
.endc
.end
