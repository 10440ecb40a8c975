* sa_comp: StrongARM latch with an SR latch holding Q
.subckt sa_comp INP INM CLK Q VDD VSS

* identical RC on both inputs, so the pair's kickback lands alike on each side
XRFP INP GP VSS sky130_fd_pr__res_high_po w=1 l=60 $ 20 kOhm, tau 20 ns against 500 ns of settling
XRFM INM GM VSS sky130_fd_pr__res_high_po w=1 l=60 $ matches XRFP
XCFP GP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, four times the pair's gate
XCFM GM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches XCFP

* tail and input pair
XMN0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ fast turn-on, never limits
XMN1A DP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ 32 um2 a side for 0.9 mV offset
XMN1B DP GP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ matches XMN1A
XMN2A DN GM TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ matches XMN1A
XMN2B DN GM TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ matches XMN1A

* regenerative pair
XMN3 XP XN DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ 1 um2, offset divided by pair gain
XMN4 XN XP DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ matches XMN3
XMP1 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ engages last, 1 um2 is enough
XMP2 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ matches XMP1

* precharge while CLK is low
XMP3 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ resets in a few ns
XMP4 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ matches XMP3
XMP5 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ clears the pair's drain memory
XMP6 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ matches XMP5

* output inverters, identical loads on XP and XN whatever the latch holds
XMP11 XPB XP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ small load on the latch node
XMN9 XPB XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ small load on the latch node
XMP12 XNB XN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ matches XMP11
XMN10 XNB XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ matches XMN9
XMP13 SB XPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ drives the NAND
XMN11 SB XPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ drives the NAND
XMP14 RB XNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ matches XMP13
XMN12 RB XNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ matches XMN11

* SR latch, set by SB low
XMP7 Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ minimum NAND pull-up
XMP8 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ minimum NAND pull-up
XMN5 Q SB SQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ series pair, twice the inverter's width
XMN6 SQ QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ matches XMN5
XMP9 QB RB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ matches XMP7
XMP10 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ matches XMP8
XMN7 QB RB SQB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ matches XMN5
XMN8 SQB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ matches XMN5

* wire estimates
Cw_xp XP VSS 2f
Cw_xn XN VSS 2f
Cw_dp DP VSS 2f
Cw_dn DN VSS 2f
Cw_q Q VSS 2f
.ends sa_comp
