* cal_sw: calibration switches in front of the conveyor inputs
.subckt cal_sw INP INN YP YN CAL CALB VDD VSS

* INP to YP, open during calibration
XMN1 INP CALB YP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ 200 ohm at 0.4 V, ss_cold
XMP1 INP CAL YP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ helps above 0.5 V only

* INN to YN, always on to match the INP path
XMN2 INN VDD YN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ matches XMN1
XMP2 INN VSS YN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ matches XMP1

* YP to YN, closed during calibration
XMN3 YP CAL YN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ only settles gates, less charge
XMP3 YP CALB YN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ same ratio as XMP1

* wire estimates
Cw_yp YP VSS 2f
Cw_yn YN VSS 2f
.ends cal_sw
