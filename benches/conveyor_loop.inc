* conveyor block loop: supply, bias lines, VR1 sensed by Y3 through 100 ohm, R1 and 0.3 pF on X
VDD vdd 0 {vdd}
Iin vdd ib_in 10u
Iout vdd ib_out 10u
* VR1 is 0.25 of VDD in bias
Vr1 vr1 0 {0.25*vdd}
R3y vr1 y3 100
XR1A x vr1 0 sky130_fd_pr__res_high_po_5p73 l=69.36
XR1B x vr1 0 sky130_fd_pr__res_high_po_5p73 l=69.36
Cx x 0 0.3p
