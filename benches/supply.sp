supply: held VREF against supply, the whole circuit in track mode on a falling staircase
* The whole circuit of the held bench with the sequencer's outputs held low, so that the S/H stays
* in track mode and each held value is one cycle's result. vdd sits at 1.98 V for 20 us, then
* falls to each level of the staircase for three clock cycles. The post script (batteryref.supply)
* reads supply.raw and prints VREF at each level and the lowest supply at which VREF is within
* 0.1 % of its value at 1.98 V.
.include ../spice/sc_amp.spice
.include ../spice/batteryref.spice
.param vdd=1.8
* KLU: the same VREF within 0.01 mV, about a fifth less run time (held, 30 us at tt)
.option method=gear klu

* staircase: 15 us a level, each step 1 us long and inside p1 (0.5 us into a cycle)
Vsup vsup 0 PWL(0 1.98 20.5u 1.98 21.5u 1.70 35.5u 1.70 36.5u 1.66 50.5u 1.66 51.5u 1.63 65.5u 1.63
+ 66.5u 1.60 80.5u 1.60 81.5u 1.57 95.5u 1.57 96.5u 1.54)
Rsup vsup vdd 0.5
Vclkp clkp 0 PULSE(0 1 1u 2n 2n 2.498u 5u)
Bclk clks 0 V = v(vdd) * v(clkp)
Rclk clks clk 1k
Ven ens 0 PWL(0 0 2.3u 0 2.302u 1.98)
Ren ens en 1k

Xdut vdd 0 clk en vref ready rst_n mon_ok seq_ready seq_avg seq_gear1 seq_gear2 seq_gear3 vdd_seq batteryref
XCload vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.16 L=31.16
XCrdy ready 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCseq vdd_seq 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Rseq vdd_seq 0 10meg
* the sequencer's outputs held low: track mode throughout
Rrdy seq_ready 0 1k
Ravg seq_avg 0 1k
Rg1 seq_gear1 0 1k
Rg2 seq_gear2 0 1k
Rg3 seq_gear3 0 1k

.tran 2n 110u 0 10n

.control
save v(vref) v(vdd) v(xdut.sh) v(mon_ok)
run
write supply.raw v(vref) v(vdd) v(xdut.sh) v(mon_ok)
.endc
.end
