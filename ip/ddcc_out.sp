* DDCC output stage: class-AB push-pull to X, identical cascoded copy to Z
.subckt ddcc_out OUTP OUTN X Z IB VDD VSS

* cascode gates from IB
XNB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 5 uA
XNB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XNB1
XNS1 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XNS2 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XNS1
XPD vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, pfet cascode gate
XPS vcn vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XPD, 10 uA
XND vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, nfet cascode gate

* push-pull to X
XOPx0 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of five, 50 uA idle with the ddcc_in replica
XOPx1 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of five, 50 uA idle with the ddcc_in replica
XOPx2 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of five, 50 uA idle with the ddcc_in replica
XOPx3 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of five, 50 uA idle with the ddcc_in replica
XOPx4 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of five, 50 uA idle with the ddcc_in replica
XCPx X vcp px VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, low VSG at 75 uA
XCNx X vcn nx VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, low VGS at 75 uA
XONx0 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of five, 50 uA idle
XONx1 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of five, 50 uA idle
XONx2 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of five, 50 uA idle
XONx3 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of five, 50 uA idle
XONx4 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of five, 50 uA idle

* push-pull to Z
XOPz0 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of five, 50 uA idle with the ddcc_in replica
XOPz1 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of five, 50 uA idle with the ddcc_in replica
XOPz2 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of five, 50 uA idle with the ddcc_in replica
XOPz3 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of five, 50 uA idle with the ddcc_in replica
XOPz4 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of five, 50 uA idle with the ddcc_in replica
XCPz Z vcp pz VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, low VSG at 75 uA
XCNz Z vcn nz VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, low VGS at 75 uA
XONz0 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of five, 50 uA idle
XONz1 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of five, 50 uA idle
XONz2 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of five, 50 uA idle
XONz3 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of five, 50 uA idle
XONz4 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of five, 50 uA idle

* Miller compensation of the X loop
XCP X OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ sets the loop unity gain with the pair gm
XCN X OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches XCP
.ends
