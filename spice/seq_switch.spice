* seq_switch: the sequencer's power header, its reset, and the clamped buffers of its outputs.
*
* Ports: vdd vss en_sync coarse_ok mon_ok seq_ready seq_avg seq_gear1 seq_gear2 seq_gear3 vdd_seq rst_n
*        ready avg gear1 gear2 gear3 en
*
* - A long-L PMOS header powers the sequencer's domain vdd_seq only while en_sync is high (DR-9):
*   W 4 L 1 leaves under 10 mV on vdd_seq at the sequencer's mean current and leaks picoamps off.
* - rst_n = en_sync and coarse_ok (NAND2 + inverter on vdd): the sequencer's asynchronous reset
*   (DR-10, DR-12). The sequencer reads mon_ok itself, so its count runs from the first clock edge
*   after the bias is up, not from the monitor's first good decision.
* - run = en_sync and mon_ok clamps the outputs: ready = seq_ready and run and en, avg = seq_avg
*   and run, gearN = seq_gearN and run. The seq_ inputs arrive from the co-simulated sequencer; each
*   NAND clamps its output low whenever run is low (for the gear lines: the whole Cs bank selected
*   and clamped with cs), so a power-up value of the sequencer's flops never reaches the analog
*   blocks, and a monitor that drops (supply, stopped clock) takes ready down at once, with no clock
*   edge. The run NMOS of each NAND sits at vss, so a floating or mid-level input of a dead domain
*   draws no current.
*
* All logic is L = 0.5 um (an L = 0.15 pfet leaks nanoamps at ff 85 C).
* Junction areas: as = ad = W*0.29, ps = pd = 2*(W + 0.29).

.subckt seq_switch vdd vss en_sync coarse_ok mon_ok seq_ready seq_avg seq_gear1 seq_gear2 seq_gear3 vdd_seq rst_n
+ ready avg gear1 gear2 gear3 en

* ---- header
XMk1 hdr_g en_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; hdr_g = not en_sync, minimum logic size
XMk2 hdr_g en_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum logic size
XMk3 vdd_seq hdr_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; header: about 5 kOhm on (clock-edge peaks come from the domain's decoupling), L 1 for pA off-current

* ---- rst_n = en_sync and coarse_ok
XMr1 rstn_b en_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 parallel PMOS, minimum size
XMr2 rstn_b coarse_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 parallel PMOS
XMr3 rstn_b coarse_ok r3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 series NMOS, doubled width
XMr4 r3a en_sync vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 series NMOS
XMr5 rst_n rstn_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; minimum size: drives the sequencer's reset pin and a wire
XMr6 rst_n rstn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum size
Cw_rst_n rst_n vss 10f ; estimated wire load

* ---- run = en_sync and mon_ok
XMn1 run_b en_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 parallel PMOS, minimum size
XMn2 run_b mon_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 parallel PMOS
XMn3 run_b mon_ok n3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 series NMOS, doubled width
XMn4 n3a en_sync vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 series NMOS
XMn5 run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; drives the five clamps and a wire
XMn6 run run_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; drives the five clamps and a wire
Cw_run run vss 10f ; estimated wire load

* ---- ready = seq_ready and run and en
* en itself takes ready down: the disable reaches VREF through fewer gates than it reaches run.
XMa1 rdy_b seq_ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND3 parallel PMOS, minimum size
XMa2 rdy_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clamp: holds rdy_b high while run is low
XMa7 rdy_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; en's pull-up, doubled: ready falls two gates after en
XMa3 rdy_b seq_ready a3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND3 series NMOS
XMa4 a3a run a4a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clamp: off while run is low, blocks any path from a dead input
XMa8 a4a en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND3 series NMOS at vss
XMa5 ready rdy_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; driver for the top-level pin and wire
XMa6 ready rdy_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; driver
* ---- avg = seq_avg and run
XMb1 avg_b seq_avg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 parallel PMOS, minimum size
XMb2 avg_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clamp: holds avg_b high while run is low
XMb3 avg_b seq_avg b3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 series NMOS, doubled width
XMb4 b3a run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clamp: off while run is low
XMb5 avg avg_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; driver for the S/H mode switches (about 50 fF)
XMb6 avg avg_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; driver
* ---- gear1 = seq_gear1 and run
XMg11 g1_b seq_gear1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 parallel PMOS, minimum size
XMg12 g1_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clamp: holds g1_b high while run is low
XMg13 g1_b seq_gear1 g1a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 series NMOS, doubled width
XMg14 g1a run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clamp: off while run is low
XMg15 gear1 g1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; drives one select pair and an inverter (about 10 fF)
XMg16 gear1 g1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; driver
* ---- gear2 = seq_gear2 and run
XMg21 g2_b seq_gear2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 parallel PMOS, minimum size
XMg22 g2_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clamp: holds g2_b high while run is low
XMg23 g2_b seq_gear2 g2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 series NMOS, doubled width
XMg24 g2a run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clamp: off while run is low
XMg25 gear2 g2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; drives one select pair and an inverter (about 10 fF)
XMg26 gear2 g2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; driver
* ---- gear3 = seq_gear3 and run
XMg31 g3_b seq_gear3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 parallel PMOS, minimum size
XMg32 g3_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clamp: holds g3_b high while run is low
XMg33 g3_b seq_gear3 g3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; NAND2 series NMOS, doubled width
XMg34 g3a run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clamp: off while run is low
XMg35 gear3 g3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; drives one select pair and an inverter (about 10 fF)
XMg36 gear3 g3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; driver
.ends seq_switch
