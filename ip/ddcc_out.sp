* DDCC output stage: class-AB push-pull to X, identical cascoded copy to Z
.subckt ddcc_out OUTP OUTN X Z IB VDD VSS

* cascode gates from IB
XNB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit diode, 5 uA
XNB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XNB1
XNS1 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit sink
XNS2 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XNS1
XPD vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ weak diode, leaves 0.36 V on the pfet sources
XPS vcn vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches XPD, 10 uA
XND vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ weak diode, W=2.4 splits X = 0.36 V at ff_hot evenly between sink and cascode

* push-pull to X
* Eight units a side, because with five the Z copy's gm mismatch near weak inversion carried half
* of the gain spread over seeds at ss_cold.
XOPx0 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPx1 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPx2 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPx3 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPx4 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPx5 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPx6 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPx7 px OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XCPx X vcp px VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode, L=1 for gm*ro near 75 at 70 uA
XCNx X vcn nx VSS sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 $ cascode, W=300 for the lowest VDSAT at X = 0.36 V and 102 uA (ff_hot)
XONx0 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONx1 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONx2 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONx3 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONx4 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONx5 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONx6 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONx7 nx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match

* push-pull to Z
XOPz0 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPz1 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPz2 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPz3 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPz4 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPz5 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPz6 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XOPz7 pz OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt set by the ddcc_fold replica, 32 um2 for the Z copy match
XCPz Z vcp pz VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches XCPx
XCNz Z vcn nz VSS sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 $ matches XCNx
XONz0 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONz1 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONz2 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONz3 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONz4 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONz5 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONz6 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match
XONz7 nz OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit of eight, 70 uA idle at tt, 32 um2 for the Z copy match

* Miller compensation of the X loop
XCP X OUTP sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF, with XCA and XCB in ddcc_fold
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
