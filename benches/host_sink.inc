* the host's bias sink: a kit NMOS mirror that takes 10 uA from IBIAS
VSINK sink_sup 0 1.8
ISINK sink_sup sink_ref 10u
XSINKD sink_ref sink_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSINK ibias sink_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
