* ddcc_fold: the conveyor's folds, shifter loops, summing mirror and class-AB control
.subckt ddcc_fold S1 S2 S3 SX W1 W2 W3 WX N1 N2 N3 NX Q1 Q2 Q3 QX X OUTP OUTN IB VDD VSS

* bias from IB
XNB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit diode, 5 uA, wide for a low VDS at the fold sinks
XNB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XNB1
XNP1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, feeds the PMOS diode
XNP2 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XNP1
XPB1 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit diode, 5 uA, L=2 for ro
XPB2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XPB1

* degenerated line for the shifter loads
* The loads XFIk copy this line through equal source resistors, so a load's Vt error gives a
* current error set by the resistor, and the offset it leaves tracks the 7 kOhm shifter resistors
* over temperature instead of the loads' gm.
XND1 pbd IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, feeds the degenerated diodes
XND2 pbd IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XND1
XPD1 pbd pbd ed1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode of the loads, 5 uA
XRD1 VDD ed1 VDD sky130_fd_pr__res_high_po_1p41 l=340 $ 80 kOhm, 0.4 V at 5 uA, gm R of 2 to 3
XPD2 pbd pbd ed2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XPD1
XRD2 VDD ed2 VDD sky130_fd_pr__res_high_po_1p41 l=340 $ matches XRD1

* fold cascode gate
* The fold level is the sum of two ratios. A divider takes 0.103 of the VSG of a pair cascode
* replica (lvt, well lifted like the real ones, gate at VSS), which follows the cascodes' room over
* process and lift. XNG runs at 3.3 times the density of the fold cascodes, so its extra VGS adds a
* part that rises with temperature as the sinks' VDSAT does. A VSG ratio alone (0.4) put the level
* 140 mV higher at ss_cold and cost the shifter loops 7 deg at -40 C, because the fold sinks then
* leave the knee that had been damping those loops. XNK returns XPV1's current out of the tap.
XRT1 rs pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica feed, three 5 uA units cover the divider and leave the cascode near its own current
XRT2 rs pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XRT1
XRT3 rs pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XRT1
XRWa rw pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ replica well lift, copies XWI1a
XRWb rw pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XRWa
XRRW rw rs VSS sky130_fd_pr__res_high_po_1p41 l=128 $ copies XRW1
XRWSa rs ps VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with XRWSb takes the whole lift current back out, so the replica current does not move with the lift
XRWSb rs ps VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XRWSa
XRRF rs re VSS sky130_fd_pr__res_high_po_1p41 l=30 $ copies XRF1
XRU rm VSS re rw sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ copies XF1, gate at VSS
XRC VSS VSS rm rw sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ copies XFC1, its source sits at the cascode VSG
XRK1 rm rv VSS sky130_fd_pr__res_high_po_1p41 l=312 $ upper leg, 72 kOhm
XRK2 rv VSS VSS sky130_fd_pr__res_high_po_1p41 l=36 $ lower leg, ratio 0.103: splits the room at ff_hot_1v62 between the fold sinks (23.5 mV) and the pair cascodes (32.6 mV), and the sinks' room keeps psrr_100k at ff_hot_poly_high
XPV1 vcg pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 5 uA
XNG vcg vcg rv VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3.3 times the density of XFG, centres the ff_hot window
XNK rv IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ returns XPV1's 5 uA, a fold sink unit at the fold level

* wide-swing cascode gate for the summing mirror
XNC1 vbc IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit sink
XNC2 vbc IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XNC1
XPC vbc vbc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sets vbc so XMR keeps 0.2 V and XMRC the rest at ff_hot

* well lift
* The lift is set by the lvt threshold of the core's own units and by VDD, through a ratio of
* like resistors only. XLD, a copy of 16 follower fingers, carries (VDD - VSG)/R(XLV) less VSG/R(XLB),
* and each well gets the same current through 30 kOhm. A low |Vt| raises the lift, so the units and
* their cascodes keep room with an input at -25 mV at the fast hot corners, where a lift from a
* regular-Vt diode left them 10 mV and the gain moved 1.7 % with the driven input. A high |Vt| or a
* low VDD lowers it, so pair B's lift sources keep their VSD under VDD. Lift at vcm = 0 (nominal,
* schematic): 0.13 V at ss_cold, 0.34 V at ss_hot and tt, 0.44 V at ff_hot_1v62, 0.58 V at ff_hot.
XLD pl pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 5 to 20 uA over the corners; follower fingers, wide so that its VSG moves with their |Vt| and little with its own current
XLB VDD pl VSS sky130_fd_pr__res_high_po_1p41 l=300 $ 70 kOhm, takes VSG/R out of XLD, so a higher |Vt| lowers the lift: 0.34 V at ss_hot against 0.44 V at ff_hot_1v62
XLV pl VSS VSS sky130_fd_pr__res_high_po_1p41 l=290 $ 68 kOhm, draws (VDD - VSG)/R: at ff and 125 C the lift is 0.14 V higher at 1.98 V than at 1.62 V
XWI1a W1 pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ half of XLD, two a well: the well takes XLD's current; lvt and wide for a VDSAT that leaves pair B its lift at 1.62 V
XWI1b W1 pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XWI1a
XRW1 W1 S1 VSS sky130_fd_pr__res_high_po_1p41 l=128 $ 30 kOhm, 0.13 to 0.60 V of lift over the corners
XWS1a S1 ps VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ takes one of the two units back out of the shifter node
XWI2a W2 pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XWI1a
XWI2b W2 pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XWI1a
XRW2 W2 S2 VSS sky130_fd_pr__res_high_po_1p41 l=128 $ matches XRW1
XWS2a S2 ps VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XWS1a
XWI3a W3 pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XWI1a
XWI3b W3 pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XWI1a
XRW3 W3 S3 VSS sky130_fd_pr__res_high_po_1p41 l=128 $ matches XRW1
XWS3a S3 ps VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XWS1a
XWIxa WX pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XWI1a
XWIxb WX pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XWI1a
XRWx WX SX VSS sky130_fd_pr__res_high_po_1p41 l=128 $ matches XRW1
XWSxa SX ps VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XWS1a
XWR ps pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XWI1a, feeds the sink diode
XWD ps ps VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink diode, matches XWS1a

* well clamps
* On a supply ramp the shifter loops lift Sk long before the lift units conduct, and a well carries
* several pF of cascode gate to body, so Wk trailed Sk by up to 0.61 V. Each well gets an lvt clamp,
* off while Wk sits above Sk, and a MOS cap from Sk that accumulates once Sk passes Wk.
XWC1 S1 W1 W1 W1 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ conducts before the followers' source junctions at the hot corners; at l=0.5 its 0.9 uA leak at ff_hot took 27 mV off the lift and 4 mV off the pair cascodes
XRB1 W1 wb1 VSS sky130_fd_pr__res_high_po_1p41 l=43 $ 10 kOhm, damps the cap at the shifter crossover; at 5 kOhm the ff_hot_1v62 margin fell to 45.3 deg
XWB1 wb1 S1 wb1 wb1 sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2.5 pF in accumulation, carries the well when the loop wakes at ss_cold; at w=20 the 1 us ramp left 35 mV to spare
XWC2 S2 W2 W2 W2 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches XWC1
XRB2 W2 wb2 VSS sky130_fd_pr__res_high_po_1p41 l=43 $ matches XRB1
XWB2 wb2 S2 wb2 wb2 sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches XWB1
XWC3 S3 W3 W3 W3 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches XWC1
XRB3 W3 wb3 VSS sky130_fd_pr__res_high_po_1p41 l=43 $ matches XRB1
XWB3 wb3 S3 wb3 wb3 sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches XWB1
XWCx SX WX WX WX sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches XWC1
XRBx WX wbx VSS sky130_fd_pr__res_high_po_1p41 l=43 $ matches XRB1
XWBx wbx SX wbx wbx sky130_fd_pr__pfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches XWB1

* level shifter on Y1
XFK10 N1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK11 N1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK12 N1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFG1 d1 vcg N1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFI1 d1 pbd ei1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node, copies XPD1
XRI1 VDD ei1 VDD sky130_fd_pr__res_high_po_1p41 l=340 $ matches XRD1
XRZ1 d1 z1 VSS sky130_fd_pr__res_high_po_1p41 l=172 $ 40 kOhm, a zero with XCD1 that took the loop margin from 37-44 to 52-59 deg
XCD1 z1 S1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, a larger cap slows the loop and gave 17 % step overshoot at 0.3 pF
XFS1 S1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shunt, 30 uA, regular Vt, so its VSG leaves XFI1 and XRI1 their VSD at ff_hot; at L=1 its slower loop gave 9.4 % step overshoot

* level shifter on Y2
XFK20 N2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK21 N2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK22 N2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFG2 d2 vcg N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFI2 d2 pbd ei2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node, copies XPD1
XRI2 VDD ei2 VDD sky130_fd_pr__res_high_po_1p41 l=340 $ matches XRD1
XRZ2 d2 z2 VSS sky130_fd_pr__res_high_po_1p41 l=172 $ matches XRZ1
XCD2 z2 S2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches XCD1
XFS2 S2 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XFS1

* level shifter on Y3
XFK30 N3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK31 N3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK32 N3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFG3 d3 vcg N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFI3 d3 pbd ei3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node, copies XPD1
XRI3 VDD ei3 VDD sky130_fd_pr__res_high_po_1p41 l=340 $ matches XRD1
XRZ3 d3 z3 VSS sky130_fd_pr__res_high_po_1p41 l=172 $ matches XRZ1
XCD3 z3 S3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches XCD1
XFS3 S3 d3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XFS1

* level shifter on X
XFKx0 NX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFKx1 NX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFKx2 NX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFGx dx vcg NX VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFIx dx pbd eix VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node, copies XPD1
XRIx VDD eix VDD sky130_fd_pr__res_high_po_1p41 l=340 $ matches XRD1
XRZx dx zx VSS sky130_fd_pr__res_high_po_1p41 l=172 $ matches XRZ1
XCDx zx SX sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches XCD1
XFSx SX dx VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XFS1

* pair device on Y1
XPK10 Q1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK11 Q1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK12 Q1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK13 Q1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK14 Q1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK15 Q1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK16 Q1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK17 Q1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK18 Q1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPG1 OUTN vcg Q1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ fold cascode, 25 uA, equal to XPG2 now that XMN holds sum at the level of OUTN

* pair device on Y2
XPK20 Q2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK21 Q2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK22 Q2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK23 Q2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK24 Q2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK25 Q2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK26 Q2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK27 Q2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK28 Q2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPG2 sum vcg Q2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ fold cascode, 25 uA, the density of XFG

* pair device on Y3
XPK30 Q3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK31 Q3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK32 Q3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK33 Q3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK34 Q3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK35 Q3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK36 Q3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK37 Q3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK38 Q3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPG3 OUTN vcg Q3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XPG1

* pair device on X
XPKx0 QX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx1 QX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx2 QX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx3 QX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx4 QX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx5 QX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx6 QX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx7 QX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx8 QX IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPGx sum vcg QX VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ fold cascode, 25 uA, the density of XFG

* summing mirror
* XMN holds sum near OUTN, so XPG2 and XPGx see the same drain as XPG1 and XPG3. With sum on the
* mirror diode it rode on VDD while OUTN sits on VSS, and the fold sinks, close to triode, turned
* that into a differential current: about 2 mV/V of supply at X, 53 dB of rejection at tt.
XML ml mg VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ 47 uA, regular Vt so XMLC keeps its VSD at ff_hot and the mirror stays balanced
XMLC mg vbc ml VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ cascode, L=1 for ro
XMR mr mg VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ matches XML
XMRC OUTP vbc mr VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ matches XMLC
XMN mg vbn sum VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ input cascode on the class-AB line, regular Vt puts sum within 20 mV of OUTN at tt and ff_hot; at ss_cold the mirror node sits at 0.44 V and XMN is in triode

* floating class-AB control
* The floating pfets and their replica sit in wells tied to their own sources. With the wells on
* VDD, body effect added 0.1 V to their VSG, and at ss_cold the replica stack XOPR + XAPR left the
* XSP sinks 13 mV, so the idle current fell to 2.4 uA a unit.
XAN1 OUTP vbn OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating nfet, matches XANR
XAN2 OUTP vbn OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XAN1
XAP1 OUTN vbp OUTP OUTP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating pfet, well on OUTP, matches XAPR
XAP2 OUTN vbp OUTP OUTP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XAP1, shares its well
XSN1 vbn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
XSN2 vbn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XSN1
XANR vbn vbn an VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of XAN
XONR an an VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15/16 of one ddcc_out nfet unit (16/2): idle at 16/15 of the matched value; at 7/8 the Z copy erred 0.308 % at ff_hot_1v62 and at 13/16 0.333 %
XOPR ap ap VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15/16 of one ddcc_out pfet unit, matches XONR
XAPR vbp vbp ap ap sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of XAP, well on ap
XSP1 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit sink
XSP2 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XSP1

* X loop compensation into the low-impedance cascode sources
* The X node capacitance adds a zero to I_Z at 1/(2 pi R1 C), so these caps and the
* Miller caps in ddcc_out were sized together with the gain peaking of the whole amplifier.
XCA X mr sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF, 0.6 pF gave 13.7 % overshoot at ss_hot
XCB X Q3 sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ matches XCA, on the OUTN side

* estimated wire loads
Cw_s1 S1 VSS 5f
Cw_s2 S2 VSS 5f
Cw_s3 S3 VSS 5f
Cw_sx SX VSS 5f
Cw_f1 Q1 VSS 4f
Cw_f2 Q2 VSS 4f
Cw_f3 Q3 VSS 4f
Cw_fx QX VSS 4f
Cw_sum sum VSS 6f
Cw_mg mg VSS 4f
Cw_outp OUTP VSS 8f
Cw_outn OUTN VSS 8f
Cw_x X VSS 6f
.ends
