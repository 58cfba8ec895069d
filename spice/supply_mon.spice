* supply_mon: supply comparator and clock watchdog
.subckt supply_mon vdd vss en_sync coarse_ok oa_out clk p1 p2 pb mon_ok

* ---- act = en_sync and coarse_ok
XAn1 actb en_sync an1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND2 series pair at 2x
XAn2 an1 coarse_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND2 series pair at 2x
XAp1 actb en_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic, L 0.5 for leakage
XAp2 actb coarse_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
XAi1 act actb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
XAi2 act actb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
XEi1 enb en_sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
XEi2 enb en_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic

* ---- divider: 64 units of res_high_po from vtop; taps at 48 (rising trip) and 49 (falling)
* The header's on-resistance is part of the ratio: 1.5 kOhm against 1.4 MOhm moves the trip 0.1 %.
XHd vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ header, off while disabled; wide for a small ratio error
* the string, typed out by a loop: for i in 1..64: XRu<i> between n<i-1> and n<i>, n0 = vss, n64 = vtop;
* n48 is tr, n49 is tf
XRu1 n1 vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ unit: about 21 kOhm, 1.34 MOhm in all (1.3 uA at 1.8 V)
XRu2 n2 n1 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu3 n3 n2 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu4 n4 n3 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu5 n5 n4 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu6 n6 n5 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu7 n7 n6 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu8 n8 n7 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu9 n9 n8 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu10 n10 n9 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu11 n11 n10 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu12 n12 n11 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu13 n13 n12 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu14 n14 n13 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu15 n15 n14 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu16 n16 n15 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu17 n17 n16 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu18 n18 n17 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu19 n19 n18 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu20 n20 n19 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu21 n21 n20 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu22 n22 n21 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu23 n23 n22 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu24 n24 n23 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu25 n25 n24 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu26 n26 n25 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu27 n27 n26 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu28 n28 n27 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu29 n29 n28 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu30 n30 n29 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu31 n31 n30 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu32 n32 n31 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu33 n33 n32 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu34 n34 n33 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu35 n35 n34 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu36 n36 n35 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu37 n37 n36 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu38 n38 n37 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu39 n39 n38 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu40 n40 n39 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu41 n41 n40 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu42 n42 n41 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu43 n43 n42 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu44 n44 n43 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu45 n45 n44 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu46 n46 n45 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu47 n47 n46 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu48 tr n47 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu49 tf tr vss sky130_fd_pr__res_high_po_0p35 l=20
XRu50 n50 tf vss sky130_fd_pr__res_high_po_0p35 l=20
XRu51 n51 n50 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu52 n52 n51 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu53 n53 n52 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu54 n54 n53 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu55 n55 n54 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu56 n56 n55 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu57 n57 n56 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu58 n58 n57 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu59 n59 n58 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu60 n60 n59 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu61 n61 n60 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu62 n62 n61 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu63 n63 n62 vss sky130_fd_pr__res_high_po_0p35 l=20
XRu64 vtop n63 vss sky130_fd_pr__res_high_po_0p35 l=20
* tap select: trip high (tr) until ok, then the lower falling trip (tf)
XSr vdiv okb tr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small: carries no DC current
XSrp vdiv ok tr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ PMOS half
XSf vdiv ok tf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small: carries no DC current
XSfp vdiv okb tf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ PMOS half
XCdiv vdiv vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: with the tap's 252 kOhm, tau 0.25 us
* oa_out through the same RC as vdiv, so that the comparator's kickback is common-mode
XRoa oa_out oaf vss sky130_fd_pr__res_high_po_0p35 l=250 $ 251 kOhm: the divider's Thevenin resistance at its taps
XCoa oaf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, as on vdiv

* ---- evaluation clock: ev = p2 and not clk and not done, from clk's fall to the decision
* ev rises a few gate delays after clk falls, so the decision falls in the simulator's short steps
* that follow the clock edge. That is about 1 ns before sh opens, but the kick reaches oa_out only
* through 251 kOhm, about 0.1 uA. The first decision ends ev at once: a regenerated latch held
* through the long steps of the rest of the window was overturned by the simulator with no input
* moving.
XCi1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
XCi2 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
XCn1 evb p2 cn1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NAND4 stack at 4x
XCn2 cn1 clkn cn2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NAND4 stack
XCn3 cn2 act cn3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NAND4 stack
XCn4 cn3 doneb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NAND4 stack
XCp1 evb p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND4 pull-up
XCp2 evb clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND4 pull-up
XCp3 evb act vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND4 pull-up
XCp4 evb doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND4 pull-up
XDn1 evx evb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
XDp1 evx evb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
XDn2 evy evx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
XDp2 evy evx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
XDn3 ev evy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the tail
XDp3 ev evy vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the tail and the precharge gates

* ---- StrongARM comparator: outn falls when vdiv > oa_out
XKt tail ev vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ strong tail: a decision of a few ns
XK1 kp vdiv tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair: W*L = 8 um2 for about 2.5 mV sigma of offset
XK2 kq oaf tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ input pair, matched
XK3 outn outp kp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ latch NMOS, short for gain
XK4 outp outn kq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ latch NMOS, short for gain
XK5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ latch PMOS, L 0.5 for leakage
XK6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ latch PMOS, L 0.5 for leakage
XK7 outn ev vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ precharge
XK8 outp ev vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ precharge
XK9 kp ev vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ precharge: no memory of the last decision
XK10 kq ev vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ precharge

* ---- output buffers, equal on outn and outp
* Both outputs first fall together by about a PMOS threshold before the latch regenerates. Each
* buffer therefore switches low, near 0.5 V, so that only the loser's buffer ever fires.
XOn1 setp outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ strong NMOS: low switching point
XOp1 setp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak PMOS: low switching point
XOn2 clrp outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XOn1
XOp2 clrp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XOp1

* ---- done: doneb is precharged while clk is high and pulled low by the first decision
XEp1 doneb clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ precharge
XEn1 doneb setp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ either decision ends ev
XEn2 doneb clrp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ either decision ends ev

* ---- decision node dec, written by each decision and held on its own capacitance
* dec, doneb and okb are dynamic: no loop is there for the simulator to overturn. Each is rewritten
* every cycle, and leakage of the L 0.5 devices (a few pA) moves them under 1 mV a cycle. A clock
* stopped for longer is caught by the watchdog, which clears mon_ok on its own.
XWi1 setq setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
XWi2 setq setp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
XWp dec setq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ sets dec on an ok decision; wide to finish within the decision's pulse
XWn dec clrp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ clears dec on a not-ok decision
XWr dec actb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds dec low while act is low
XWC dec vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF: holds dec against leakage and the write devices' overlap kick

* ---- capture: okb takes not dec while p1 is high and holds in p2, ok = nor2(okb, actb)
* dec moves only in the evaluation window, so ok and the tap change once, at p1's rise, well
* away from the next decision.
XPi1 p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum logic
XPi2 p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum logic
XTp1 ta dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ clocked inverter, open in p1
XTp2 okb p1b ta vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ clocked inverter
XTn2 okb p1 tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ clocked inverter
XTn1 tb dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ clocked inverter
XTC okb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF: holds okb through p2
XTr okb act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds okb high while act is low, when p1 may not run
XLp1 l1 okb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NOR2 series PMOS at 2x
XLp2 ok actb l1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NOR2 series PMOS
XLn1 ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NOR2
XLn2 ok actb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds ok low while act is low

* ---- clock watchdog: t1 charges in p1 and t2 in p2; the other phase, or en_sync low, empties each
XW1c t1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pb-gated, W/L 1/38 of a pb unit: about 50 nA
XW1r t1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ empties t1 each p2
XW1e t1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ empties t1 while disabled
XW1C t1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.47 pF: about 8 us to the inverter's trip at tt
XW2c t2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as XW1c
XW2r t2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ empties t2 each p1
XW2e t2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ empties t2 while disabled
XW2C t2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ same as XW1C
XW1i1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L 2: little crowbar on the slow ramp
XW1i2 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ L 2
XW2i1 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L 2
XW2i2 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ L 2

* ---- mon_ok = act and ok and t1b and t2b
XMn1 monb act mn1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NAND4 stack at 4x
XMn2 mn1 ok mn2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NAND4 stack
XMn3 mn2 t1b mn3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NAND4 stack
XMn4 mn3 t2b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NAND4 stack
XMp1 monb act vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND4 pull-up
XMp2 monb ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND4 pull-up
XMp3 monb t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND4 pull-up
XMp4 monb t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND4 pull-up
XMi1 mon_ok monb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ output inverter, drives seq_switch's NAND
XMi2 mon_ok monb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ output inverter
Cw_vdiv vdiv vss 5f $ estimated wire load
Cw_ok ok vss 10f $ estimated wire load: ok runs to the tap switches and the output gate
Cw_okb okb vss 10f $ estimated wire load: okb runs to the tap switches
Cw_mon_ok mon_ok vss 5f $ estimated wire load
.ends supply_mon
