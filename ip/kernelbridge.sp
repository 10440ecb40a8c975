* kernelbridge: self-calibrating DDCC instrumentation amplifier
.include bias.sp
.include cal_sw.sp
.include ddcc_in.sp
.include ddcc_fold.sp
.include ddcc_out.sp
.include rgain.sp
.include miller_buf.sp
.include trim_dac.sp
.include sa_comp.sp

* conveyor input stage: the drawn core and its folds
.subckt conveyor Y1 Y2 Y3 X OUTP OUTN IB VDD VSS
Xcore Y1 Y2 Y3 X s1 s2 s3 sx w1 w2 w3 wx n1 n2 n3 nx q1 q2 q3 qx VDD VSS ddcc_in
Xfold s1 s2 s3 sx w1 w2 w3 wx n1 n2 n3 nx q1 q2 q3 qx X OUTP OUTN IB VDD VSS ddcc_fold
.ends conveyor

* amplifier with its trim, controls as analog pins
.subckt kb_amp INP INN VREF IBIAS OUT CAL CALB HALF D0 D1 D2 D3 D4 D5 VDD VSS
Xsw INP INN yp yn CAL CALB VDD VSS cal_sw
Xbias IBIAS vr1 ib_ddcc ib_out ib_buf ib_dac VDD VSS bias

* INP on Y2 and INN on Y1 keep OUT in phase with INP
Xin yn yp vr1 x outp outn ib_ddcc VDD VSS conveyor
Xout outp outn x z ib_out VDD VSS ddcc_out
Xr x vr1 z OUT VSS rgain
Xbuf VREF z OUT ib_buf VDD VSS miller_buf
Xdac D0 D1 D2 D3 D4 D5 HALF z VREF ib_dac VDD VSS trim_dac
.ends kb_amp

* whole IP: amplifier, comparator, SAR through d_cosim, kit cells on every logic line
.subckt kernelbridge INP INN VREF IBIAS CLK EN OUT DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS
Xamp INP INN VREF IBIAS OUT cal calb half d0 d1 d2 d3 d4 d5 VDD VSS kb_amp

* comparator, clocked while CLK is low during the search
Xclk CLK cmp_en_a VSS VSS VDD VDD cmp_clk sky130_fd_sc_hd__nor2b_1
Xcmp OUT VREF cmp_clk q VDD VSS sa_comp
Xqbuf q VSS VSS VDD VDD q_buf sky130_fd_sc_hd__buf_1

* logic
Ain [q_buf EN CLK] [q_d en_d clk_d] from_pins
Asar [q_d en_d clk_d] [done_d cal_d cmp_en_d t5_d t4_d t3_d t2_d t1_d t0_d] sar_logic
Aout [done_d cal_d cmp_en_d t5_d t4_d t3_d t2_d t1_d t0_d]
+    [done_a cal_a cmp_en_a t5_a t4_a t3_a t2_a t1_a t0_a] to_cells
.model from_pins adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
.model to_cells dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

* control drivers; HALF follows CAL
Xcal cal_a VSS VSS VDD VDD cal sky130_fd_sc_hd__buf_2
Xcalb cal_a VSS VSS VDD VDD calb sky130_fd_sc_hd__inv_2
Xhalf cal_a VSS VSS VDD VDD half sky130_fd_sc_hd__buf_1
Xd0 t0_a VSS VSS VDD VDD d0 sky130_fd_sc_hd__buf_1
Xd1 t1_a VSS VSS VDD VDD d1 sky130_fd_sc_hd__buf_1
Xd2 t2_a VSS VSS VDD VDD d2 sky130_fd_sc_hd__buf_1
Xd3 t3_a VSS VSS VDD VDD d3 sky130_fd_sc_hd__buf_1
Xd4 t4_a VSS VSS VDD VDD d4 sky130_fd_sc_hd__buf_1
Xd5 t5_a VSS VSS VDD VDD d5 sky130_fd_sc_hd__buf_1

* status pins
Xdone done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
Xt0 t0_a VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
Xt1 t1_a VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
Xt2 t2_a VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
Xt3 t3_a VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
Xt4 t4_a VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
Xt5 t5_a VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_2
.ends kernelbridge
