* bias: IBIAS mirrored into the four IB lines, VR1 from a VDD divider through a flipped voltage follower
.subckt bias IBIAS VR1 ib_ddcc ib_out ib_buf ib_dac VDD VSS

* input: self-biased cascode, the resistor sets the sources' VSD near 0.3 V
XPI1 ai pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ half unit, 5 uA, L=2 for ro, lvt so IBIAS stays 0.43 V above VSS at ss_cold
XPI2 ai pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPI1
XCI1 pb IBIAS ai VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ cascode half unit
XCI2 pb IBIAS ai VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XRB1 pb rb1 VSS sky130_fd_pr__res_high_po w=1 l=22   $ 7.5 kOhm, four give 0.3 V at 10 uA
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=1 l=22   $ matches XRB1
XRB3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=1 l=22   $ matches XRB1
XRB4 rb3 IBIAS VSS sky130_fd_pr__res_high_po w=1 l=22   $ matches XRB1

* block lines, 10 uA each
XPDDCC1 aDDCC1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPI1
XCDDCC1 ib_ddcc IBIAS aDDCC1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XPDDCC2 aDDCC2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPDDCC1
XCDDCC2 ib_ddcc IBIAS aDDCC2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XPOUT1 aOUT1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPI1
XCOUT1 ib_out IBIAS aOUT1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XPOUT2 aOUT2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPOUT1
XCOUT2 ib_out IBIAS aOUT2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XPBUF1 aBUF1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPI1
XCBUF1 ib_buf IBIAS aBUF1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XPBUF2 aBUF2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPBUF1
XCBUF2 ib_buf IBIAS aBUF2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XPDAC1 aDAC1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPI1
XCDAC1 ib_dac IBIAS aDAC1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XPDAC2 aDAC2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPDAC1
XCDAC2 ib_dac IBIAS aDAC2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1

* NMOS reference, 5 uA
XPN1 aN1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPI1
XCN1 nb IBIAS aN1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode, 5 uA, L=6 so XNR copies it at 0.4 V

* divider, 0.25 of VDD: X and its sinks keep room at 1.62 V, pair B shifters still 0.2 V at the top
XRD1 VDD rd1 VSS sky130_fd_pr__res_high_po w=1 l=36   $ 12 kOhm unit, 21 over 7, 5.4 uA at 1.8 V
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD6 rd5 rd6 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD7 rd6 rd7 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD8 rd7 rd8 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD9 rd8 rd9 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD10 rd9 rd10 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD11 rd10 rd11 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD12 rd11 rd12 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD13 rd12 rd13 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD14 rd13 rd14 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD15 rd14 rd15 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD16 rd15 rd16 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD17 rd16 rd17 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD18 rd17 rd18 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD19 rd18 rd19 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD20 rd19 rd20 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD21 rd20 vt VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD22 vt rd22 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD23 rd22 rd23 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD24 rd23 rd24 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD25 rd24 rd25 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD26 rd25 rd26 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD27 rd26 rd27 VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1
XRD28 rd27 VSS VSS sky130_fd_pr__res_high_po w=1 l=36   $ matches XRD1

* replica level shift: G sits one VGS of XM1 above the tap
XPR1 aR1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPI1
XCR1 g IBIAS aR1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XMR g g vt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ replica of XM1A at 5 uA, lvt leaves room for XCR1
XNR vt nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches XNB, returns the replica current

* flipped voltage follower
XP1A d pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPI1, no cascode for headroom
XP1B d pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPI1
XM1A d g VR1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ follower half, gm near 0.25 mS at 10 uA sets Zout
XM1B d g VR1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches XM1A
XM3 VDD d e VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ level shift keeps XM1A out of triode
XN3 e nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches XNB, 5 uA
XM2 VR1 e VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ shunt, 10 to 60 uA

* standing current into VR1, 25 uA
XPS1 aS1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPI1, 25 uA standing into VR1
XCS1 VR1 IBIAS aS1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XPS2 aS2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPS1
XCS2 VR1 IBIAS aS2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XPS3 aS3 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPS1
XCS3 VR1 IBIAS aS3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XPS4 aS4 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPS1
XCS4 VR1 IBIAS aS4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1
XPS5 aS5 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPS1
XCS5 VR1 IBIAS aS5 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XCI1

* VR1 clamp against VDD: a replica of pair B's Y3 shifter, whose source starves once VR1 climbs
* out of pair B's range. The shunt XM2 can pull its gate only to VDD - VGS(XM3), so at low supply
* the X driver can push VR1 up through R1 and hold the whole conveyor in a second state.
XPQ1 aq1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPI1, replica of the shifter top
XPQ2 aq1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matches XPQ1, 10 uA as in XF3
XRQ1 aq1 aq2 VSS sky130_fd_pr__res_high_po_1p41 l=30   $ matches XRF3 in ddcc_in
XRQ2 aq2 aq3 VSS sky130_fd_pr__res_high_po_1p41 l=30   $ matches XRQ1
XRQ3 aq3 aq4 VSS sky130_fd_pr__res_high_po_1p41 l=30   $ matches XRQ1
XRQ4 aq4 aq5 VSS sky130_fd_pr__res_high_po_1p41 l=30   $ matches XRQ1, three units stand for the top device's VSD and margin
XFQ kd VR1 aq5 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ replica of XF3, well on VDD as high as XF3's lifted well at ss_cold
XNQ1 kd kd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ follower current in, L=2 for the match with XNQ2
XNQ2 kc kd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches XNQ1
XPQ3 kc pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 5 uA against the replica's 10, so kc rises only once the replica starves
XMQ VR1 kc VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ clamp, over 1 mA with its gate at 1.45 V at ss_cold, off below its threshold

* The load capacitor is the follower's dominant pole. With the pole on d instead, VR1 looked
* inductive and Y3's followers rang with it at 60 to 240 MHz. The capacitor hangs from XRV, whose
* zero near 55 MHz gives the loop its phase margin. Without it, d and VR1 act as two integrators
* with no phase margin, and a load step set off a 20 to 90 MHz limit cycle at ss_hot and ff_hot.
XRV VR1 vr1_damp VSS sky130_fd_pr__res_high_po w=4 l=6   $ 590 ohm, 36 deg of phase margin or more at every corner and load, 400 to 830 ohm tried
XCV1 vr1_damp VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ 1.25 pF, four make 5 pF, 36 ohm at 10 MHz
XCV2 vr1_damp VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ matches XCV1
XCV3 vr1_damp VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ matches XCV1
XCV4 vr1_damp VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ matches XCV1

Cw_vr1 VR1 VSS 5f
Cw_pb pb VSS 3f
Cw_d d VSS 2f
Cw_damp vr1_damp VSS 3f
.ends bias
