* DDCC input stage: two adaptive-biased lvt quads, folded summing, class-AB control
.subckt ddcc_in Y1 Y2 Y3 X OUTP OUTN IB VDD VSS

* bias from IB
XNB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit diode, 5 uA, wide for a low VDS at the fold sinks
XNB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XNB1
XNP1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, feeds the PMOS diode
XNP2 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XNP1
XPB1 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit diode, 5 uA, L=2 for ro
XPB2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XPB1

* fold cascode gate
* The fold nodes sit near 0.14 V at tt and 0.115 V at ss_cold. Higher, the gate-tied
* cascodes of pair A run out of VSD at vcm = 0 and the gain drops with common mode.
XPV1 vcg pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
XPV2 vcg pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XPV1
XNG vcg vcg VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ narrow diode, vcg one fold VGS above 0.14 V

* wide-swing cascode gate for the summing mirror
XNC1 vbc IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit sink
XNC2 vbc IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XNC1
XPC vbc vbc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak diode leaves 0.2 V on the mirror

* level shifter on Y1
XF1 n1 Y1 ef1 ef1 sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower, 10 uA, same unit as the pair devices
XRF1 s1 ef1 VSS sky130_fd_pr__res_high_po w=1 l=20 $ 7.4 kOhm degeneration, same as the pair units
XFC1 k1 Y1 n1 n1 sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ gate-tied cascode, size sets the flat gain over vcm
XFK10 k1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK11 k1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK12 k1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFG1 d1 vcg k1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFI1 d1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node
XCD1 d1 s1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, about 70 deg in the shifter loop
XFS1 s1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shunt, 30 uA, 0.25 V VSD left at ss_cold

* level shifter on Y2
XF2 n2 Y2 ef2 ef2 sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower, 10 uA, same unit as the pair devices
XRF2 s2 ef2 VSS sky130_fd_pr__res_high_po w=1 l=20 $ 7.4 kOhm degeneration, same as the pair units
XFC2 k2 Y2 n2 n2 sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ gate-tied cascode, size sets the flat gain over vcm
XFK20 k2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK21 k2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK22 k2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFG2 d2 vcg k2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFI2 d2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node
XCD2 d2 s2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, about 70 deg in the shifter loop
XFS2 s2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shunt, 30 uA, 0.25 V VSD left at ss_cold

* level shifter on Y3
XF3 n3 Y3 ef3 ef3 sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower, 10 uA, same unit as the pair devices
XRF3 s3 ef3 VSS sky130_fd_pr__res_high_po w=1 l=20 $ 7.4 kOhm degeneration, same as the pair units
XFC3 k3 Y3 n3 n3 sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ gate-tied cascode, size sets the flat gain over vcm
XFK30 k3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK31 k3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFK32 k3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFG3 d3 vcg k3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFI3 d3 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node
XCD3 d3 s3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, about 70 deg in the shifter loop
XFS3 s3 d3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shunt, 30 uA, 0.25 V VSD left at ss_cold

* level shifter on X
XFx nx X efx efx sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower, 10 uA, same unit as the pair devices
XRFx sx efx VSS sky130_fd_pr__res_high_po w=1 l=20 $ 7.4 kOhm degeneration, same as the pair units
XFCx kx X nx nx sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ gate-tied cascode, size sets the flat gain over vcm
XFKx0 kx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFKx1 kx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFKx2 kx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 3 x 5 uA
XFGx dx vcg kx VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFIx dx pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node
XCDx dx sx sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, about 70 deg in the shifter loop
XFSx sx dx VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shunt, 30 uA, 0.25 V VSD left at ss_cold

* pair device on Y1
XP1a q1 Y1 ep1a ep1a sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower unit, 20 uA for the pair, 2x area for matching
XRP1a s2 ep1a VSS sky130_fd_pr__res_high_po w=1 l=20 $ gm*R near 0.6 halves the gm spread
XP1b q1 Y1 ep1b ep1b sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower unit, 20 uA for the pair, 2x area for matching
XRP1b s2 ep1b VSS sky130_fd_pr__res_high_po w=1 l=20 $ gm*R near 0.6 halves the gm spread
XPC1a f1 Y1 q1 q1 sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ wide gate-tied cascode, low VSG keeps the pair saturated
XPC1b f1 Y1 q1 q1 sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ wide gate-tied cascode, low VSG keeps the pair saturated
XPK10 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK11 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK12 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK13 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK14 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK15 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK16 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK17 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK18 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPG1 OUTN vcg f1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fold cascode, 25 uA

* pair device on Y2
XP2a q2 Y2 ep2a ep2a sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower unit, 20 uA for the pair, 2x area for matching
XRP2a s1 ep2a VSS sky130_fd_pr__res_high_po w=1 l=20 $ gm*R near 0.6 halves the gm spread
XP2b q2 Y2 ep2b ep2b sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower unit, 20 uA for the pair, 2x area for matching
XRP2b s1 ep2b VSS sky130_fd_pr__res_high_po w=1 l=20 $ gm*R near 0.6 halves the gm spread
XPC2a f2 Y2 q2 q2 sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ wide gate-tied cascode, low VSG keeps the pair saturated
XPC2b f2 Y2 q2 q2 sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ wide gate-tied cascode, low VSG keeps the pair saturated
XPK20 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK21 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK22 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK23 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK24 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK25 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK26 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK27 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK28 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPG2 sum vcg f2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fold cascode, 25 uA

* pair device on Y3
XP3a q3 Y3 ep3a ep3a sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower unit, 20 uA for the pair, 2x area for matching
XRP3a sx ep3a VSS sky130_fd_pr__res_high_po w=1 l=20 $ gm*R near 0.6 halves the gm spread
XP3b q3 Y3 ep3b ep3b sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower unit, 20 uA for the pair, 2x area for matching
XRP3b sx ep3b VSS sky130_fd_pr__res_high_po w=1 l=20 $ gm*R near 0.6 halves the gm spread
XPC3a f3 Y3 q3 q3 sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ wide gate-tied cascode, low VSG keeps the pair saturated
XPC3b f3 Y3 q3 q3 sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ wide gate-tied cascode, low VSG keeps the pair saturated
XPK30 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK31 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK32 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK33 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK34 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK35 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK36 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK37 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPK38 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPG3 OUTN vcg f3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fold cascode, 25 uA

* pair device on X
XPxa qx X epxa epxa sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower unit, 20 uA for the pair, 2x area for matching
XRPxa s3 epxa VSS sky130_fd_pr__res_high_po w=1 l=20 $ gm*R near 0.6 halves the gm spread
XPxb qx X epxb epxb sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ follower unit, 20 uA for the pair, 2x area for matching
XRPxb s3 epxb VSS sky130_fd_pr__res_high_po w=1 l=20 $ gm*R near 0.6 halves the gm spread
XPCxa fx X qx qx sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ wide gate-tied cascode, low VSG keeps the pair saturated
XPCxb fx X qx qx sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ wide gate-tied cascode, low VSG keeps the pair saturated
XPKx0 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx1 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx2 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx3 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx4 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx5 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx6 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx7 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPKx8 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fold sink unit, 9 x 5 uA
XPGx sum vcg fx VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fold cascode, 25 uA

* summing mirror
XML ml sum VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 47 uA, L=1 for the X loop gain
XMLC sum vbc ml VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ cascode, L=1 for ro
XMR mr sum VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matches XML
XMRC OUTP vbc mr VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matches XMLC

* floating class-AB control
XAN1 OUTP vbn OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating nfet, matches XANR
XAN2 OUTP vbn OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XAN1
XAP1 OUTN vbp OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating pfet, matches XAPR
XAP2 OUTN vbp OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XAP1
XSN1 vbn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
XSN2 vbn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XSN1
XANR vbn vbn an VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of XAN
XONR an an VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of one ddcc_out nfet unit
XOPR ap ap VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of one ddcc_out pfet unit
XAPR vbp vbp ap VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of XAP
XSP1 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit sink
XSP2 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XSP1

* X loop compensation into the low-impedance cascode sources
* The X node capacitance adds a zero to I_Z at 1/(2 pi R1 C), so these caps and the
* Miller caps in ddcc_out were sized together with the gain peaking of the whole amplifier.
XCA X mr sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF, 76 deg at -40 C with 60 MHz unity gain
XCB X f3 sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ matches XCA, on the OUTN side

* estimated wire loads
Cw_s1 s1 VSS 5f
Cw_s2 s2 VSS 5f
Cw_s3 s3 VSS 5f
Cw_sx sx VSS 5f
Cw_f1 f1 VSS 4f
Cw_f2 f2 VSS 4f
Cw_f3 f3 VSS 4f
Cw_fx fx VSS 4f
Cw_sum sum VSS 6f
Cw_outp OUTP VSS 8f
Cw_outn OUTN VSS 8f
Cw_x X VSS 6f
.ends
