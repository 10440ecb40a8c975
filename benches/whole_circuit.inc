* whole kernelbridge with its bench sources; the decks set en_at, tone, tone_at, vdd_start and ramp, and feed IBIAS
VDD vdd 0 dc {vdd} pwl(0 {vdd_start} {ramp} {vdd})
VREF vref_src 0 0.8
RREF vref_src vref 10

* inputs through 100 ohm, the tone starts at tone_at
VINP inp_src 0 dc {vcm} sin({vcm} {tone/2} 100k {tone_at} 0 0)
VINN inn_src 0 dc {vcm} sin({vcm} {tone/2} 100k {tone_at} 0 180)
RINP inp_src inp 100
RINN inn_src inn 100

* 1 MHz clock and enable through 50 ohm with 1 ns edges
VCLK clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
RCLK clk_src clk 50
VEN en_src 0 pwl(0 0 {en_at} 0 {en_at+1n} {vdd})
REN en_src en 50

XDUT inp inn vref ibias clk en out done trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 kernelbridge
CL out 0 2p
CD done 0 10f
CT0 trim0 0 10f
CT1 trim1 0 10f
CT2 trim2 0 10f
CT3 trim3 0 10f
CT4 trim4 0 10f
CT5 trim5 0 10f
