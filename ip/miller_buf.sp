* miller_buf: two-stage Miller op-amp, nfet_01v8_lvt input pair
.subckt miller_buf VP VM OUT IB VDD VSS

* bias diode and tail
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ IB diode, 10 uA, Vov 0.14 V
XMT1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ tail unit, matches XMB
XMT2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ tail unit, matches XMB
XMT3 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ tail unit, matches XMB
XMT4 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ tail unit, matches XMB

* input pair and mirror load
XM1 d1 VM tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ weak inversion at 20 uA, tail keeps 0.2 V at ss_cold
XM2 d2 VP tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matches XM1
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ lvt load keeps d1 high at 1.62 V
XM4 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ matches XM3

* output stage
XM6 OUT d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 250 uA, density of XM3 for no systematic offset
XM7 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58             $ 25 times XMB, 250 uA, loose ratio

* compensation
XRZ d2 cz VSS sky130_fd_pr__res_high_po w=1 l=7                 $ 2.6 kOhm, zero into the LHP, PM 60 to 69 deg at tt
XCC cz OUT sky130_fd_pr__cap_mim_m3_1 w=17 l=17                $ 0.59 pF, GBW near 100 MHz

Cw_d1 d1 VSS 2f
Cw_d2 d2 VSS 2f
Cw_tail tail VSS 2f
Cw_out OUT VSS 3f
.ends miller_buf
