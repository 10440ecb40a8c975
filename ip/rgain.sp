* rgain: gain resistors R1 (X to VR1) and R2 with Cf (OUT to Z)
.subckt rgain X VR1 Z OUT VSS

* R1, two units in parallel
XR1A X VR1 VSS sky130_fd_pr__res_high_po_5p73 l=69.68   $ 4.0 kOhm (R1 = 2 kOhm), widest drawn width for matching; 0.46 % longer than an R2 unit, so R2/R1 is 7.96 and the gain over seeds sits mid-window between ss_cold and ff_hot_1v62
XR1B X VR1 VSS sky130_fd_pr__res_high_po_5p73 l=69.68   $ matches XR1A

* R2, four units in series
XR2A OUT r2a VSS sky130_fd_pr__res_high_po_5p73 l=69.36 $ R2 unit, 4.0 kOhm, R2 = 16 kOhm
XR2B r2a r2b VSS sky130_fd_pr__res_high_po_5p73 l=69.36 $ matches XR2A
XR2C r2b r2c VSS sky130_fd_pr__res_high_po_5p73 l=69.36 $ matches XR2A
XR2D r2c Z VSS sky130_fd_pr__res_high_po_5p73 l=69.36   $ matches XR2A

XCF OUT Z sky130_fd_pr__cap_mim_m3_1 w=14 l=14         $ 0.40 pF, R2 Cf pole near 25 MHz

Cw_x X VSS 2f
Cw_z Z VSS 2f
Cw_out OUT VSS 2f
.ends rgain
