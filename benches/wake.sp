wake: batteryref whole circuit woken in one of the wake cases (batteryref.wake sets the case)
* The circuit, loads and sequencer co-simulation are those of the held bench. The stimuli take
* their shape from .params, which batteryref.wake overrides for each case:
*   t_ramp          vdd ramps at v_base/t_ramp from ramp_start (0: vdd is at v_base from the start);
*                   below v_knee, where no block can run, it rises in knee_rise, to shorten the deck
*   v_base          the supply's level (default {vdd}); v_after, t_step: it moves to v_after in
*                   1 us from t_step; ripple: amplitude of a 200 kHz sine on it
*   t_en            en rises (en is tied high, following vdd, when t_ramp > 0)
*   t_off, t_on2    en falls, and rises again
*   t_clk_off, t_clk_on   the clock stops and restarts; clk_park: the level it stops at (0 low, 1 high)
*   t_stop          end of the transient
* en and the clock follow the supply (they come from logic on the same rail), with 2 ns edges,
* through 1 kOhm. The defaults are the cold case.
.include ../spice/sc_amp.spice
.include ../spice/batteryref.spice
.param vdd=1.8
.param t_ramp=0 t_en=10.3u t_off=1 t_on2=2 t_clk_off=1 t_clk_on=2 clk_park=0 t_stop=100u
.param v_base={vdd} v_after={v_base} t_step=1 ripple=0 v_knee=0.9 knee_rise=10u ramp_start=1u
.param t_knee={t_ramp > 0 ? knee_rise : 1n} t_rest={max(t_ramp*(v_base - v_knee)/v_base, 1n)}
.param v_start={t_ramp > 0 ? 0 : v_base} en_start={t_ramp > 0 ? 1 : 0}
* Charge tolerance 1 fC (default 10 fC): a latch node of the logic holds a few fC, so at the default
* the step control never saw one flip, and the simulator overturned en_sync's master latch with no
* input moving, at 10 to 40 ns largest steps (a 2 ns step showed no flip). KLU: a third less run
* time, the same en_sync and ready times.
.option method=gear klu chgtol=1e-15
.csparam t_stop={t_stop}

Vbase vbase 0 PWL(0 {v_start} {ramp_start} {v_start} {ramp_start + t_knee} {t_ramp > 0 ? v_knee : v_base}
+ {ramp_start + t_knee + t_rest} {v_base}
+ {t_step} {v_base} {t_step + 1u} {v_after})
Bsup vsup 0 V = v(vbase) + {ripple}*sin(6.283185307e5*time)
Rsup vsup vdd 0.5
Vclkp clkp 0 PULSE(0 1 1u 2n 2n 2.498u 5u)
Vclkm clkm 0 PWL(0 1 {t_clk_off} 1 {t_clk_off + 2n} 0 {t_clk_on} 0 {t_clk_on + 2n} 1)
Bclk clks 0 V = v(vsup) * (v(clkp) * v(clkm) + {clk_park} * (1 - v(clkm)))
Rclk clks clk 1k
Venp enp 0 PWL(0 {en_start} {t_en} {en_start} {t_en + 2n} 1 {t_off} 1 {t_off + 2n} 0 {t_on2} 0 {t_on2 + 2n} 1)
Ben ens 0 V = v(vsup) * v(enp)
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

.control
save v(vref) v(en) v(ready) v(vdd) v(xdut.sh) v(xdut.avg) v(xdut.en_sync)
* Largest step 40 ns at ngspice's own truncation tolerance (1 with XSPICE parts in): halving it to
* 20 ns moved neither en_sync nor ready (cold, late_high and after_fall at every corner). xtrtol 3
* overturned en_sync's master latch even with the charge tolerance above.
tran 2n $&t_stop 0 40n
write wake.raw v(vref) v(en) v(ready) v(vdd) v(xdut.sh) v(xdut.avg) v(xdut.en_sync)
.endc
.end
