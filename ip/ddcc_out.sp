* DDCC output stage: class-AB push-pull to X, identical cascoded copy to Z
.subckt ddcc_out OUTP OUTN X Z IB VDD VSS

* cascode gates from IB
XNB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit diode, 5 uA
XNB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XNB1
XNS1 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XNS2 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XNS1
XPD vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ weak diode, leaves 0.36 V on the pfet sources
XPS vcn vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches XPD, 10 uA
XND vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=2 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ weak diode, leaves 0.22 V on the nfet sinks

* push-pull to X
XOPx0 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle with the ddcc_in replica, L=1 for ro
XOPx1 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle with the ddcc_in replica, L=1 for ro
XOPx2 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle with the ddcc_in replica, L=1 for ro
XOPx3 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle with the ddcc_in replica, L=1 for ro
XOPx4 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle with the ddcc_in replica, L=1 for ro
XCPx X vcp px VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode, L=1 for gm*ro near 70 at 55 uA
XCNx X vcn nx VSS sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ cascode, saturated down to X = 0.37 V at 58 uA
XONx0 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle, L=1 for ro
XONx1 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle, L=1 for ro
XONx2 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle, L=1 for ro
XONx3 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle, L=1 for ro
XONx4 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle, L=1 for ro

* push-pull to Z
XOPz0 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle with the ddcc_in replica, L=1 for ro
XOPz1 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle with the ddcc_in replica, L=1 for ro
XOPz2 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle with the ddcc_in replica, L=1 for ro
XOPz3 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle with the ddcc_in replica, L=1 for ro
XOPz4 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle with the ddcc_in replica, L=1 for ro
XCPz Z vcp pz VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches XCPx
XCNz Z vcn nz VSS sky130_fd_pr__nfet_01v8 w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ matches XCNx
XONz0 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle, L=1 for ro
XONz1 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle, L=1 for ro
XONz2 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle, L=1 for ro
XONz3 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle, L=1 for ro
XONz4 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of five, 38 uA idle, L=1 for ro

* Miller compensation of the X loop
XCP X OUTP sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, with XCA and XCB in ddcc_in
XCN X OUTN sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ matches XCP

* estimated wire loads
Cw_outp OUTP VSS 8f
Cw_outn OUTN VSS 8f
Cw_px px VSS 3f
Cw_pz pz VSS 3f
Cw_nx nx VSS 3f
Cw_nz nz VSS 3f
Cw_x X VSS 6f
Cw_z Z VSS 6f
.ends
