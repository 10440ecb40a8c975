* ddcc_in: the conveyor's matched core, the drawn cell
* Every device hung from shifter node Sk sits in well Wk, which ddcc_fold holds 0.13 to 0.60 V above
* Sk, more where |Vt| is low. The body effect then raises |Vt| at the fast hot corners, so a unit and
* its cascode fit between an input at -25 mV and a fold node at 0.14 V.
* VDD reaches only the n-well ring that the layout draws around the p+ ring, so no device here uses it.
.subckt ddcc_in Y1 Y2 Y3 X S1 S2 S3 SX W1 W2 W3 WX N1 N2 N3 NX Q1 Q2 Q3 QX VDD VSS

* level shifter follower on Y1
XF1 nf1 Y1 ef1 W1 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10 uA, L=2 for the highest lvt |Vt| and for matching
XFC1 N1 Y1 nf1 W1 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ gate on the input holds the unit VSD, wide for a low VDSAT
XRF1 S1 ef1 VSS sky130_fd_pr__res_high_po_1p41 l=30 $ 7 kOhm, gm R near 0.7 for linearity, a width the generator draws

* level shifter follower on Y2
XF2 nf2 Y2 ef2 W2 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XF1
XFC2 N2 Y2 nf2 W2 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ matches XFC1
XRF2 S2 ef2 VSS sky130_fd_pr__res_high_po_1p41 l=30 $ matches XRF1

* level shifter follower on Y3
XF3 nf3 Y3 ef3 W3 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XF1
XFC3 N3 Y3 nf3 W3 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ matches XFC1
XRF3 S3 ef3 VSS sky130_fd_pr__res_high_po_1p41 l=30 $ matches XRF1

* level shifter follower on X
XFx nfx X efx WX sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XF1
XFCx NX X nfx WX sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ matches XFC1
XRFx SX efx VSS sky130_fd_pr__res_high_po_1p41 l=30 $ matches XRF1

* pair device on Y1, two units from the Y2 shifter
XP1a np1a Y1 ep1a W2 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XF1
XPC1a Q1 Y1 np1a W2 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ matches XFC1
XRP1a S2 ep1a VSS sky130_fd_pr__res_high_po_1p41 l=30 $ matches XRF1
XP1b np1b Y1 ep1b W2 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XF1
XPC1b Q1 Y1 np1b W2 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ matches XFC1
XRP1b S2 ep1b VSS sky130_fd_pr__res_high_po_1p41 l=30 $ matches XRF1

* pair device on Y2, two units from the Y1 shifter
XP2a np2a Y2 ep2a W1 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XF1
XPC2a Q2 Y2 np2a W1 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ matches XFC1
XRP2a S1 ep2a VSS sky130_fd_pr__res_high_po_1p41 l=30 $ matches XRF1
XP2b np2b Y2 ep2b W1 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XF1
XPC2b Q2 Y2 np2b W1 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ matches XFC1
XRP2b S1 ep2b VSS sky130_fd_pr__res_high_po_1p41 l=30 $ matches XRF1

* pair device on Y3, two units from the X shifter
XP3a np3a Y3 ep3a WX sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XF1
XPC3a Q3 Y3 np3a WX sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ matches XFC1
XRP3a SX ep3a VSS sky130_fd_pr__res_high_po_1p41 l=30 $ matches XRF1
XP3b np3b Y3 ep3b WX sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XF1
XPC3b Q3 Y3 np3b WX sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ matches XFC1
XRP3b SX ep3b VSS sky130_fd_pr__res_high_po_1p41 l=30 $ matches XRF1

* pair device on X, two units from the Y3 shifter
XPxa npxa X epxa W3 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XF1
XPCxa QX X npxa W3 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ matches XFC1
XRPxa S3 epxa VSS sky130_fd_pr__res_high_po_1p41 l=30 $ matches XRF1
XPxb npxb X epxb W3 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XF1
XPCxb QX X npxb W3 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ matches XFC1
XRPxb S3 epxb VSS sky130_fd_pr__res_high_po_1p41 l=30 $ matches XRF1

.ends ddcc_in
