* DDCC input stage: two adaptive-biased lvt quads, folded summing, class-AB control
.subckt ddcc_in Y1 Y2 Y3 X OUTP OUTN IB VDD VSS

* bias from IB
XNB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink, 5 uA, L=2 for ro
XNB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XNB1
XNP1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, feeds PMOS diode
XNP2 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XNP1
XPB1 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit diode, 5 uA, L=2 for ro
XPB2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XPB1

* fold cascode gate, sets the fold nodes near 0.15 V
XPG1 vcg pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
XPG2 vcg pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XPG1
XNG vcg vcg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow diode lifts vcg above the cascode VGS

* wide-swing cascode gate for the summing mirror
XNC1 vbc IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XNC2 vbc IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XNC1
XPC vbc vbc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weak diode leaves 0.2 V on the mirror

* level shifter on Y1
XF1 n1 Y1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, 10 uA, L=1 keeps |Vt| low
XFC1 k1 Y1 n1 n1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate-tied cascode, holds follower VSD near 0.2 V
XFK10 k1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFK11 k1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFK12 k1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFG1 d1 vcg k1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFI1 d1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node
XFS1 s1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shunt, 20 uA with 0.15 V VSD at ss_cold

* level shifter on Y2
XF2 n2 Y2 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, 10 uA, L=1 keeps |Vt| low
XFC2 k2 Y2 n2 n2 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate-tied cascode, holds follower VSD near 0.2 V
XFK20 k2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFK21 k2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFK22 k2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFG2 d2 vcg k2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFI2 d2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node
XFS2 s2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shunt, 20 uA with 0.15 V VSD at ss_cold

* level shifter on Y3
XF3 n3 Y3 s3 s3 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, 10 uA, L=1 keeps |Vt| low
XFC3 k3 Y3 n3 n3 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate-tied cascode, holds follower VSD near 0.2 V
XFK30 k3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFK31 k3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFK32 k3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFG3 d3 vcg k3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFI3 d3 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node
XFS3 s3 d3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shunt, 20 uA with 0.15 V VSD at ss_cold

* level shifter on X
XFx nx X sx sx sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, 10 uA, L=1 keeps |Vt| low
XFCx kx X nx nx sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate-tied cascode, holds follower VSD near 0.2 V
XFKx0 kx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFKx1 kx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFKx2 kx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 3 x 5 uA
XFGx dx vcg kx VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 5 uA
XFIx dx pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA load on the loop node
XFSx sx dx VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shunt, 20 uA with 0.15 V VSD at ss_cold

* pair device on Y1
XP1a q1 Y1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower units, twice its current
XP1b q1 Y1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower units, twice its current
XPC1a f1 Y1 q1 q1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower cascode units
XPC1b f1 Y1 q1 q1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower cascode units
XPK10 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK11 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK12 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK13 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK14 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK15 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK16 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK17 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK18 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPG1 OUTN vcg f1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fold cascode, 25 uA

* pair device on Y2
XP2a q2 Y2 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower units, twice its current
XP2b q2 Y2 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower units, twice its current
XPC2a f2 Y2 q2 q2 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower cascode units
XPC2b f2 Y2 q2 q2 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower cascode units
XPK20 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK21 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK22 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK23 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK24 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK25 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK26 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK27 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK28 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPG2 sum vcg f2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fold cascode, 25 uA

* pair device on Y3
XP3a q3 Y3 sx sx sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower units, twice its current
XP3b q3 Y3 sx sx sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower units, twice its current
XPC3a f3 Y3 q3 q3 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower cascode units
XPC3b f3 Y3 q3 q3 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower cascode units
XPK30 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK31 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK32 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK33 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK34 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK35 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK36 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK37 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPK38 f3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPG3 OUTN vcg f3 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fold cascode, 25 uA

* pair device on X
XPxa qx X s3 s3 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower units, twice its current
XPxb qx X s3 s3 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower units, twice its current
XPCxa fx X qx qx sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower cascode units
XPCxb fx X qx qx sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two follower cascode units
XPKx0 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPKx1 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPKx2 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPKx3 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPKx4 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPKx5 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPKx6 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPKx7 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPKx8 fx IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink unit, 9 x 5 uA
XPGx sum vcg fx VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fold cascode, 25 uA

* summing mirror
XML ml sum VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 30 uA, L=1 for ro
XMLC sum vbc ml VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ cascode
XMR mr sum VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches XML
XMRC OUTP vbc mr VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches XMLC

* floating class-AB control
XAN1 OUTP vbn OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating nfet, matches XANR
XAN2 OUTP vbn OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XAN1
XAP1 OUTN vbp OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating pfet, matches XAPR
XAP2 OUTN vbp OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XAP1
XSN1 vbn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
XSN2 vbn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XSN1
XANR vbn vbn an VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of XAN
XONR an an VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one fifth of the output nfet
XOPR ap ap VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one fifth of the output pfet
XAPR vbp vbp ap VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of XAP
XSP1 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XSP2 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XSP1

* X loop compensation into the low-impedance cascode sources (no right-half-plane zero)
XCA X mr sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, sets 60 deg with the Miller caps in ddcc_out
XCB X f3 sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ matches XCA, on the OUTN side
.ends
