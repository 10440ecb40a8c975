* trim_dac: 6-bit offset-binary current steering into Z, unit current from VREF over an R1 replica
.subckt trim_dac D0 D1 D2 D3 D4 D5 HALF Z VREF IB VDD VSS

* bias from IB
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ IB diode unit, 2.5 uA
XMB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XMB1
XMB3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XMB1
XMB4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XMB1
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ OTA tail, 2.5 uA, matches XMB1
XMC vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode bias sink, 2.5 uA, matches XMB1
XRCP VDD acp VSS sky130_fd_pr__res_high_po_0p35 l=116   $ about 116 kOhm, the room of the unit and switch below each cascode; 110 left the units 10 mV at ff_hot_1v62 and 120 left XCK 17 mV at ss_cold
XMCP vcp vcp acp VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ density of XC0, well on VDD as the cascodes'

* OTA forcing VREF on the replica string
XMA1 oa rt tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ low gm for a dominant pole on vbp
XMA2 vbp VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches XMA1
XMA3 oa oa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ OTA load
XMA4 vbp oa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XMA3
XCV1 vbp VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF on the dominant pole, 61 deg at ss_cold with the replica string's 0.1 pF
XCV2 vbp VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ matches XCV1

* reference: 16 units into 35.5 replica units (35 in series, then two in parallel), 5.6 uA
XPR0 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ LSB unit, 0.35 uA
XPR1 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR2 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR3 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR4 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR5 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR6 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR7 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR8 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR9 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR10 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR11 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR12 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR13 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR14 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPR15 sr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XSR qR VSS sr VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ always on, copies the bit 4 switch drop
XCR rt vcp qR VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02   $ matches XC4, same density
XRS0 rt rs1 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ R1 unit at a quarter of its width: tracks it within 0.4 % from -40 to 125 C and keeps the string light enough for the OTA loop
XRS1 rs1 rs2 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS2 rs2 rs3 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS3 rs3 rs4 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS4 rs4 rs5 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS5 rs5 rs6 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS6 rs6 rs7 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS7 rs7 rs8 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS8 rs8 rs9 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS9 rs9 rs10 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS10 rs10 rs11 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS11 rs11 rs12 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS12 rs12 rs13 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS13 rs13 rs14 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS14 rs14 rs15 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS15 rs15 rs16 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS16 rs16 rs17 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS17 rs17 rs18 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS18 rs18 rs19 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS19 rs19 rs20 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS20 rs20 rs21 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS21 rs21 rs22 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS22 rs22 rs23 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS23 rs23 rs24 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS24 rs24 rs25 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS25 rs25 rs26 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS26 rs26 rs27 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS27 rs27 rs28 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS28 rs28 rs29 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS29 rs29 rs30 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS30 rs30 rs31 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS31 rs31 rs32 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS32 rs32 rs33 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS33 rs33 rs34 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS34 rs34 rs35 VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0
XRS35 rs35 VSS VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0, half unit with XRS36
XRS36 rs35 VSS VSS sky130_fd_pr__res_high_po_1p41 l=16.17   $ matches XRS0

* bit 0, 1 units
XP0_0 s0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XS0 q0 Db0 s0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ on for D high, VSG near 1.4 V
XC0 Z vcp q0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ cascode, 0.35 uA per 0.42 um, lvt so XMC keeps its VDS under vcp at ss_cold
XSD0 VSS D0 s0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dump switch, matches XS0
XIN0 Db0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
XIP0 Db0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter

* bit 1, 2 units
XP1_0 s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP1_1 s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XS1 q1 Db1 s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ drop of XS0
XC1 Z vcp q1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ density of XC0
XSD1 VSS D1 s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dump switch, matches XS1
XIN1 Db1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
XIP1 Db1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter

* bit 2, 4 units
XP2_0 s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP2_1 s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP2_2 s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP2_3 s2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XS2 q2 Db2 s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ drop of XS0
XC2 Z vcp q2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ density of XC0
XSD2 VSS D2 s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dump switch, matches XS2
XIN2 Db2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
XIP2 Db2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter

* bit 3, 8 units
XP3_0 s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP3_1 s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP3_2 s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP3_3 s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP3_4 s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP3_5 s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP3_6 s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP3_7 s3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XS3 q3 Db3 s3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drop of XS0
XC3 Z vcp q3 VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ density of XC0
XSD3 VSS D3 s3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ dump switch, matches XS3
XIN3 Db3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
XIP3 Db3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter

* bit 4, 16 units
XP4_0 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_1 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_2 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_3 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_4 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_5 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_6 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_7 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_8 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_9 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_10 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_11 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_12 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_13 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_14 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP4_15 s4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XS4 q4 Db4 s4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ drop of XS0
XC4 Z vcp q4 VDD sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02   $ density of XC0
XSD4 VSS D4 s4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ dump switch, matches XS4
XIN4 Db4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
XIP4 Db4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter

* bit 5, 32 units
XP5_0 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_1 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_2 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_3 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_4 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_5 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_6 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_7 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_8 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_9 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_10 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_11 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_12 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_13 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_14 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_15 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_16 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_17 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_18 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_19 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_20 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_21 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_22 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_23 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_24 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_25 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_26 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_27 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_28 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_29 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_30 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XP5_31 s5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XS5 q5 Db5 s5 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ drop of XS0
XC5 Z vcp q5 VDD sky130_fd_pr__pfet_01v8_lvt w=13.44 l=0.5 ad=3.8976 as=3.8976 pd=27.46 ps=27.46   $ density of XC0
XSD5 VSS D5 s5 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ dump switch, matches XS5
XIN5 Db5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
XIP5 Db5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter

* sink of 32 LSB: 8 units copied into an NMOS cascode mirror
XPK0 sk vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPK1 sk vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPK2 sk vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPK3 sk vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPK4 sk vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPK5 sk vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPK6 sk vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XPK7 sk vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XPR0
XSK qK VSS sk VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ always on, copies the bit 3 switch drop
XCK nc vcp qK VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ matches XC3
XNCD nc nc nb VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ cascode diode, 2.8 uA, lvt and four times the copies' width keep nc low, so XCK keeps its VSD at ss_cold
XND0 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sink unit, 0.35 uA, lvt leaves the cascode 0.3 V
XND1 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XND2 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XND3 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XND4 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XND5 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XND6 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XND7 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS0 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS1 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS2 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS3 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS4 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS5 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS6 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS7 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS8 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS9 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS10 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS11 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS12 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS13 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS14 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS15 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS16 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS17 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS18 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS19 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS20 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS21 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS22 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS23 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS24 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS25 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS26 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS27 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS28 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS29 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS30 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNS31 ns nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNSC0 Z nc ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy cascode, 2.8 uA
XNSC1 Z nc ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy cascode, 2.8 uA
XNSC2 Z nc ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy cascode, 2.8 uA
XNSC3 Z nc ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy cascode, 2.8 uA

* half-LSB sink: one unit split by two matched cascodes
XNH1 nh1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XND0
XNH2 nh2 nc nh1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half of the split, L=4 against DIBL
XNH3 VDD nc nh1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XNH2, other half to VDD
XSH Z HALF nh2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XSZ0

Cw_z Z VSS 5f
Cw_vbp vbp VSS 5f
Cw_rt rt VSS 5f
.ends trim_dac
