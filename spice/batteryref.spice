* batteryref: switched-capacitor bandgap reference with auto-zero offset cancellation (top level).
*
* The parent of the blocks; it holds wiring only. Leaf blocks are in their own files and are
* supplied by whoever runs a deck (the sign-off tool, or batteryref.run); sc_amp is a parent too.
*
* Ports:
*   vdd vss   supply (1.7 to 1.98 V)
*   clk       200 kHz clock from the chip
*   en        enable: the part powers down while en is low
*   vref      held reference, about 1.2 V, loaded outside by the ADC buffer's 2 pF
*   ready     high once the sequencer has counted the wake-up cycles
*   rst_n     to the co-simulated sequencer: its asynchronous reset, en_sync & coarse_ok
*   mon_ok    to the co-simulated sequencer: the supply monitor's verdict, read on each clock edge;
*             once it has passed, its drop resets the count at once
*   seq_ready, seq_avg, seq_gear1..3   from the co-simulated sequencer (analog nodes out of its bridges)
*   vdd_seq   the sequencer's supply, switched by the header in seq_switch (DR-9)
.subckt batteryref vdd vss clk en vref ready rst_n mon_ok seq_ready seq_avg seq_gear1 seq_gear2 seq_gear3 vdd_seq
* Phases, en_sync and the gated clock.
xph vdd vss clk en nb en_sync p1 p1b p1e p1eb p2 p2b sh shb shr shrb phase_gen
* Bias: enabled by en_sync alone (DR-10); coarse_ok: the bias runs and vdd is above a coarse trip.
xbias vdd vss en_sync pb nb coarse_ok bias_gen
* Q1 (1 unit) and Q2 (8 units) fed from pb.
xcore vdd vss pb vbe1 vbe2 ptat_core
* Switched-capacitor amplifier: vcm tied to vbe1 (DR-1), oa_out and fb joined here.
xamp vdd vss vbe1 vbe2 vbe1 oa_out oa_out p1 p1b p1e p1eb p2 p2b nb sc_amp
* Sample-and-hold: track mode until avg, then averaging, its Cs bank stepped down by the gear lines.
xsh vdd vss oa_out sh shb shr shrb avg gear1 gear2 gear3 en_sync vref sample_hold
* Supply comparator against oa_out late in p2, with hysteresis, and the clock watchdog.
xmon vdd vss en_sync coarse_ok oa_out clk p1 p2 pb mon_ok supply_mon
* Sequencer's power header, its reset, and the buffers and clamps on its outputs.
xseq vdd vss en_sync coarse_ok mon_ok seq_ready seq_avg seq_gear1 seq_gear2 seq_gear3 vdd_seq rst_n ready avg
+ gear1 gear2 gear3 en seq_switch
Cw_en_sync en_sync vss 20f $ estimated wire load: en_sync runs to four blocks
Cw_nb nb vss 20f $ estimated wire load: nb runs to the op-amp and phase generator
Cw_vbe1 vbe1 vss 10f $ estimated wire load: core to amplifier
Cw_vbe2 vbe2 vss 10f $ estimated wire load: core to amplifier
Cw_oa_out oa_out vss 15f $ estimated wire load: amplifier to S/H and supply_mon
Cw_mon_ok mon_ok vss 10f $ estimated wire load: monitor to seq_switch and the sequencer
Cw_coarse_ok coarse_ok vss 10f $ estimated wire load: bias_gen to supply_mon and seq_switch
.ends batteryref
