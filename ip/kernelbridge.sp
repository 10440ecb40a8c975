* kernelbridge: self-calibrating DDCC instrumentation amplifier
.include bias.sp
.include cal_sw.sp
.include ddcc_in.sp
.include ddcc_out.sp
.include rgain.sp
.include miller_buf.sp
.include trim_dac.sp
.include sa_comp.sp

* amplifier with its trim, controls as analog pins
.subckt kb_amp INP INN VREF IBIAS OUT CAL CALB HALF D0 D1 D2 D3 D4 D5 VDD VSS
Xsw INP INN yp yn CAL CALB VDD VSS cal_sw
Xbias IBIAS vr1 ib_ddcc ib_out ib_buf ib_dac VDD VSS bias

* INP on Y2 and INN on Y1 keep OUT in phase with INP
Xin yn yp vr1 x outp outn ib_ddcc VDD VSS ddcc_in
Xout outp outn x z ib_out VDD VSS ddcc_out
Xr x vr1 z OUT VSS rgain
Xbuf VREF z OUT ib_buf VDD VSS miller_buf
Xdac D0 D1 D2 D3 D4 D5 HALF z VREF ib_dac VDD VSS trim_dac
.ends kb_amp
