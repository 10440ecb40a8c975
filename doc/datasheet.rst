kernelbridge datasheet
======================

kernelbridge is an instrumentation amplifier for low-side shunt current sensing on SKY130. It has a
fixed differential gain of 18 dB, at least 10 MHz of bandwidth and -55 dBc of distortion or better
over a 0.8 Vpp output, centred on a 0.8 V reference. It trims its own offset every time it is
enabled, with a 6-bit current DAC, a StrongARM comparator and a small SAR.

The core is a differential difference current conveyor (DDCC). Its PMOS input pairs are biased by
folded flipped-voltage-follower level shifters, which hold the sum of the two source-gate voltages
of each pair constant, so the pairs' differential current stays linear in the input. R1 carries
the input difference as a current, the class-AB output stage copies that current into the virtual
ground Z, and a Miller transimpedance buffer turns it into OUT through R2. The gain is R2/R1 of
res_high_po units of one width (R2/R1 = 7.96), so it does not depend on any transconductance.

Block diagram
-------------

::

                +--------+ YN -> Y1  +---------+ OUTP  +----------+  X   R1
    INP --100R--| cal_sw |---------->| ddcc_in |------>| ddcc_out |---+--/\/\--+-- VR1 (bias)
    INN --100R--|  (TG)  |---------->| + fold  |------>| class-AB |   |        |
                +--------+ YP -> Y2  | Y3   X  | OUTN  |  X    Z  |   |        |
                    ^ CAL            +---------+       +----------+   |        |
                    |                   ^   ^             | Z         |        |
                    |              VR1 -+   +-------------|-----------+        |
                    |                                     v                    |
                    |        TRIM, HALF  +----------+   Z (virtual ground)     |
                    +------------------->| trim_dac |-->+---R2 || Cf---+       |
                    |                    +----------+   |              |       |
    CLK, EN -->+-----------+                            +->|miller_buf|+--> OUT (2 pF)
               |  sar_cal  |<-- Q -- [ sa_comp: OUT against VREF ] <--+
               +-----------+--> DONE, TRIM0..TRIM5

Pair B holds V(X) at V(Y3) + V(Y1) - V(Y2), and Y3 senses R1's far end, so the current in R1 is
(V(Y1) - V(Y2))/R1 wherever VR1 sits. OUT = VREF + (R2/R1)(INP - INN) - R2 I_trim.

The blocks are hand-written subcircuits on the kit's devices: ``bias``, ``cal_sw``, ``ddcc_in``
(the drawn core of followers, pair units, cascodes and degeneration resistors), ``ddcc_fold``
(folds, shifter loops, well lift, summing mirror and class-AB control), ``ddcc_out``, ``rgain``,
``miller_buf``, ``trim_dac`` and ``sa_comp``. The SAR is ``rtl/sar_cal.sv``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - in
     - shunt sense inputs, 0 to 0.4 V common mode, each through 100 ohm
   * - VREF
     - in
     - 0.8 V reference, drives gates, the DAC's reference and the comparator only
   * - IBIAS
     - in
     - 10 uA bias current, sunk from the pin by the host's NMOS mirror; the pin sits at
       0.43 V or more above VSS
   * - CLK
     - in
     - 1 MHz clock for the calibration
   * - EN
     - in
     - high starts a calibration, low resets the SAR asynchronously
   * - OUT
     - out
     - 0.4 to 1.2 V into 2 pF, centred on VREF
   * - DONE
     - out
     - high once the trim code is frozen
   * - TRIM0 to TRIM5
     - out
     - the trim code, offset binary (100000 is no trim)
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -40 to 125 C

EN must be held low until VDD has been within its range for 5 us, because EN low is the SAR's only
reset. There is no power-on reset, so EN must never be tied to VDD.

Operation
---------

With DONE high the amplifier runs open to the inputs: OUT follows VREF plus 7.94 times INP - INN
with the trim code applied. The input common mode can sit anywhere from 0 to 0.4 V, which suits a
shunt to ground. The output swing is 0.4 to 1.2 V, so the linear input range is +-50 mV around the
trimmed zero.

Supply and bias
---------------

The amplifier has one operating state at every supply. ``bias`` holds VR1 below the top of pair
B's range with a clamp referred to VDD, so X cannot drive VR1 up and hold the conveyor in a latched
state while the supply is low. OUT stays within 50 mV of its value at the corner's own supply down
to 1.26 V at tt, 1.35 V at ss_cold (1.37 V on the worst of 16 seeds) and 1.20 V at ss_hot and
ff_hot. A DC sweep up and down and a ramp of 20 us up and 10 us down give these within 10 mV of
each other (``supply_sweep``, extracted ``ddcc_in``). Below that supply the amplifier leaves its
range smoothly and comes back at the same supply.

IBIAS takes 10 uA into a PMOS diode and sits at 0.80, 0.43, 0.64 and 1.23 V at tt, ss_cold,
ss_hot and ff_hot (``op_amp``, 10 uA through a kit NMOS mirror, nominal, schematic ``bias``). The host's sink must
stay saturated with its drain at 0.43 V, which a kit NMOS mirror of 4/4 units does with 9.8 uA at
ss_cold.

Supply rejection and supply steps
---------------------------------

Supply ripple reaches OUT mainly through the conveyor's fold. An NMOS cascode under the summing
mirror holds its node at the level of the other fold node, so ripple on VDD reaches both sides of
the fold alike. The input-referred rejection (the differential gain over the gain from VDD at the
same frequency) is as follows (``psrr``, nominal, extracted ``ddcc_in``, vcm = 0 and 0.4 V alike
within 0.1 dB).

.. list-table::
   :header-rows: 1

   * - corner
     - 100 kHz
     - 1 MHz
   * - tt
     - 64.8 dB
     - 43.1 dB
   * - ss_cold
     - 50.1 dB
     - 42.5 dB
   * - ss_hot
     - 61.2 dB
     - 40.9 dB
   * - ff_hot
     - 62.5 dB
     - 42.0 dB
   * - ff_hot_poly_high
     - 61.0 dB
     - 39.4 dB
   * - ff_hot_1v62
     - 62.2 dB
     - 42.4 dB

At ss_cold the class-AB control's bias does not fit under 1.62 V at -40 C, so the output stage's
idle current follows the supply there, and at ff_hot_poly_high the Miller capacitor's supply path
leaves 1 MHz 0.6 dB short. Both rows stand in ``signoff/pending`` with their records. A host that
must hold 60 dB at ss_cold should filter VDD below 100 kHz.

A 100 mV sag of VDD with 20 ns edges, down and back, moves OUT by 46 to 81 mV at its peak, and OUT
is back within 4 mV of its final value 108 to 145 ns after each edge starts (``supply_step``,
every corner, trim code held, nominal, extracted ``ddcc_in``).

Latch-up
--------

Each group of devices that hangs from one shifter node sits in an n-well lifted 0.13 to 0.60 V above
that node, more where the lvt threshold is low. During a supply ramp the shifter loops lift their
nodes before the lift units conduct, so each well has an lvt clamp from its node and a 2.5 pF MOS
capacitor from the node through 10 kOhm. Through a 20 ns and a 1 us ramp every well stays within 370
mV below its node (``well_tap``, EN low, every corner, nominal, extracted ``ddcc_in``), inside the
0.4 V at which a follower's source junction starts to conduct at 125 C. The drawn core has a p+ ring
on VSS and, outside it, an n+ ring in n-well on VDD, so ``ddcc_in`` has a VDD pin that carries no
current of its own.

Calibration sequence
--------------------

EN rising is synchronised by two flops (2 us). CAL then rises. The transmission gates disconnect
INP and short both conveyor inputs to INN, the DAC is set to 100000 and HALF turns on, which moves
every trial by half an LSB. After three settling cycles (3 us) the SAR runs six trials, MSB first.
A trial bit is set on a rising CLK edge, the comparator decides while CLK is low, and the bit is
kept on the next rise if OUT is still above VREF. Because of HALF the truncating search ends on the
nearest code. DONE then rises, CAL and HALF fall, and the code stays frozen until EN falls. DONE
rises on the twelfth rising CLK edge after EN, 11.50 us after it (``calibration``, tt, seeds 1
to 6, extracted ``ddcc_in``).

One output LSB of the trim is 5.59 mV, or 0.70 mV referred to the input, and the span referred to
the input is +22.4 mV at code 0 and -21.8 mV at code 63 (``dac``, tt, nominal, extracted
``ddcc_in``). The residual after calibration is at most half an LSB plus
the comparator's offset divided by the gain.

Offset over temperature
-----------------------

The code found at enable is held until EN falls, so the offset moves when the part heats or cools
after calibration. The ``offset_hold`` bench finds the nearest code at the corner's own temperature
with the trim inputs on fixed levels and reads the input-referred offset with that code at the far
end of -40 to 125 C (both ends at tt). The nominal part drifts by 0.8 uV/C at tt, 2.8 uV/C at ss_cold
and ss_hot and 0.4 to 1.5 uV/C at the ff corners (``offset_hold`` with ``--samples 0``, extracted
``ddcc_in``), so the drift is set mostly by mismatch.
Over seeds 1 to 16 at each corner (``offset_hold``, extracted ``ddcc_in``, generated by ``make
datasheet`` from the sign-off run) the drift and the far-end offset spread as follows. The
three-sigma figures are the mean plus or minus three sigma of the 16 seeds, which the
``offset_hold_3sigma`` row and its twin at the crossings hold to the specification's 1.5 mV. The
well lift of this version changed the draw of 16 seeds, and a sigma from 16 seeds carries about 18
% of standard error, so the rule for calibrating again moves with the draw: 65 C on this one, 50 C
on the version before, whose split by device predicted the same drift sigma as the version before
it (design notes, The drift's spread rose with the crossing work).

.. drift table start

.. list-table::
   :header-rows: 1

   * - corner
     - drift, median magnitude
     - drift, sigma
     - drift, mean + 3 sigma magnitude
     - far-end offset, mean - 3 sigma to mean + 3 sigma
   * - tt
     - 3.8 uV/C
     - 4.1 uV/C
     - 14.9 uV/C
     - -1.73 to 1.46 mV
   * - ss_cold
     - 4.7 uV/C
     - 3.3 uV/C
     - 15.1 uV/C
     - -0.87 to 2.71 mV
   * - ss_hot
     - 4.7 uV/C
     - 3.3 uV/C
     - 15.1 uV/C
     - -2.36 to 0.78 mV
   * - ff_hot
     - 3.7 uV/C
     - 4.4 uV/C
     - 15.3 uV/C
     - -2.62 to 1.81 mV
   * - ff_hot_poly_high
     - 4.5 uV/C
     - 4.8 uV/C
     - 16.8 uV/C
     - -2.54 to 1.92 mV
   * - ff_hot_1v62
     - 3.6 uV/C
     - 4.7 uV/C
     - 17.3 uV/C
     - -3.08 to 1.92 mV

Half an LSB of residual (0.35 mV) and the largest three-sigma drift above (17.3 uV/C) reach 1.5 mV after 67 C, so a part that must hold 1.5 mV is calibrated again (EN low, then high) once its temperature has moved by 65 C since the last enable.

.. drift table end

Gain over mismatch
------------------

The gain rests on matched resistors, the pairs and the class-AB copy, so it spreads over mismatch.
Over seeds 1 to 16 of the ``cmrr`` run (10 kHz, extracted ``ddcc_in``) its sigma is 0.054 to
0.071 dB, and the mean plus or minus three sigma spans these ranges (generated by ``make
datasheet`` from the sign-off run):

.. gain table start

.. list-table::
   :header-rows: 1

   * - corner
     - vcm = 0
     - vcm = 0.4 V
   * - tt
     - 17.82 to 18.25 dB
     - 17.82 to 18.25 dB
   * - ss_cold
     - 17.80 to 18.27 dB
     - 17.81 to 18.27 dB
   * - ss_hot
     - 17.86 to 18.21 dB
     - 17.85 to 18.20 dB
   * - ff_hot
     - 17.74 to 18.18 dB
     - 17.79 to 18.23 dB
   * - ff_hot_poly_high
     - 17.79 to 18.17 dB
     - 17.83 to 18.21 dB
   * - ff_hot_1v62
     - 17.74 to 18.17 dB
     - 17.78 to 18.21 dB

.. gain table end

Every seed's gain lies between 17.83 and 18.20 dB. The mean plus three sigma reaches 18.275 dB at
ss_cold and the mean less three sigma 17.742 dB at ff_hot_1v62; R1's units are 0.46 % longer than
R2's (R2/R1 = 7.96), which puts these two ends 0.025 and 0.042 dB inside the limits. The spread
comes mostly from the class-AB output units, which idle near weak inversion at ss_cold, and from the
shifter sinks, whose current the pair units copy (design notes, The gain spread follows the shifter
loops' current setters). On another draw of 16 seeds the same estimate moves by about 0.1 dB, so a
part at ss_cold can leave the limit.

THD for the 100 kHz tone at 0.8 Vpp is given for two drives, nominal, extracted ``ddcc_in``:

- Antiphase about a fixed common mode, each input moving by half the signal (``thd``, vcm = 0 and
  0.4 V alike within 0.2 dB): -69.6 dBc at tt, -80.9 dBc at ss_cold, -69.6 dBc at ss_hot, -63.7
  dBc at ff_hot, -67.7 dBc at ff_hot_poly_high and -64.5 dBc at ff_hot_1v62.
- The tone on INP alone with INN held at 26 mV, as a low-side shunt drives the inputs, so the common
  mode moves with the signal and INP reaches -24 mV (``thd_shunt``): -69.9 dBc at tt, -75.4 dBc at
  ss_cold, -72.1 dBc at ss_hot, -58.2 dBc at ff_hot, -60.5 dBc at ff_hot_poly_high and -57.1 dBc
  at ff_hot_1v62. The second harmonic dominates at the fast hot corners, where the input devices
  have the least room with the driven input near 0 V.

Common-mode steps
-----------------

A PWM edge moves both inputs together. After DONE, with the code held, a step of both inputs from
0 to 0.4 V and back with 20 ns edges moves OUT by 49 to 118 mV at its peak, and OUT is back within
4 mV of its final value 75 to 95 ns after each edge starts (``cm_step``, every corner, nominal,
extracted ``ddcc_in``; 78 and 82 ns at worst over seeds 1 to 4 at ss_cold and ff_hot_1v62 in a
scratch run of the version before the present well lift). A control loop that samples OUT should sample at least 100 ns after a PWM edge.

Real-number model
-----------------

``model/kernelbridge_model.sv`` carries the gain, one pole, the offset at OUT, the six trim bit
steps, the CAL step (HALF and the input switches) and the comparator's threshold around the
unchanged SAR. The ``model`` bench takes every seed-dependent parameter from the whole netlist at
the row's corner and seed, with only the logic replaced, runs the transistors' own calibration, and
compares the model's final code with theirs (``model_agreement``). ``make yield`` calibrates 1,000
parameter sets a corner on the model, drawn from the spreads of 20 mismatch samples of the
schematic at each corner.

Results
-------

The table comes from one ``signoff run signoff/kernelbridge.toml``, printed by ``python3
tools/results_table.py --rst build/signoff/kernelbridge`` and pasted here by ``make datasheet``. The tt column spans the
typical corner's runs, and the worst figure is the one furthest on the wrong side of its limit, or
nearest to it, over the four corners of the specification (tt, ss_cold at 1.62 V and -40 C,
ss_hot at 1.62 V and 125 C, ff_hot at 1.98 V and 125 C) and the project's two crossings, where poly
and MOS corners part (ff_hot_poly_high, ff at 1.98 V and 125 C with res and cap high, and
ff_hot_1v62, ff at 1.62 V and 125 C with res and cap low). A place without "sample" is the nominal
netlist, and "sample N" is the mismatch draw of seed N. The view says whether the figure comes
from the model, from the schematic, or from a netlist that holds the extracted ``ddcc_in``.

.. results table start

.. list-table::
   :header-rows: 1

   * - row
     - bench
     - limit
     - tt
     - worst
     - where
     - view
   * - gain
     - ac
     - >= 17.7 and <= 18.3 dB
     - 17.99
     - 17.91
     - ff_hot_1v62 vcm=0.0
     - extracted ddcc_in
   * - bandwidth
     - ac
     - >= 10 MHz
     - 18.32 to 18.39
     - 13.93
     - ff_hot_poly_high vcm=0.4
     - extracted ddcc_in
   * - thd
     - thd
     - <= -55 dBc
     - -69.64 to -69.63
     - -63.75
     - ff_hot vcm=0.4
     - extracted ddcc_in
   * - thd_stretch (stretch)
     - thd
     - <= -65 dBc
     - -69.64 to -69.63
     - -63.75
     - ff_hot vcm=0.4
     - extracted ddcc_in
   * - cmrr
     - cmrr
     - >= 60 dB
     - 76.14 to 104.1
     - 69.18
     - ff_hot vcm=0.0 sample 15
     - extracted ddcc_in
   * - pretrim_offset (stretch)
     - offset_dc
     - <= 20 mV
     - 1.823 to 5.554
     - 6.838
     - ss_cold sample 3
     - extracted ddcc_in
   * - offset
     - calibration
     - <= 1.5 mV
     - 0.0225 to 0.5215
     - 0.5215
     - tt sample 4
     - extracted ddcc_in
   * - cal_time
     - calibration
     - <= 16 us
     - 11.5
     - 11.51
     - ff_hot sample 5
     - extracted ddcc_in
   * - trim_range
     - dac
     - >= 20 mV
     - 21.84
     - 21.74
     - ff_hot_poly_high
     - extracted ddcc_in
   * - supply_current
     - idd
     - <= 1.2 mA
     - 0.9751
     - 0.9751
     - tt
     - extracted ddcc_in
   * - noise (stretch)
     - noise
     - <= 25 nV/rtHz
     - 125.6
     - 145.9
     - ff_hot_poly_high
     - extracted ddcc_in
   * - function_tt
     - function
     - >= 17.7 and <= 18.3 dB
     - 18
     - 18
     - tt
     - extracted ddcc_in
   * - function
     - function
     - >= 17.7 and <= 18.3 dB
     - 18
     - 17.96
     - ff_hot
     - extracted ddcc_in
   * - ddcc_stability
     - loop_ddcc
     - >= 45 deg
     - 71.8 to 72.51
     - 70.22
     - ff_hot temp=125
     - extracted ddcc_in
   * - buffer_stability
     - loop_buf
     - >= 45 deg
     - 56.94 to 66.22
     - 47.42
     - ff_hot_1v62 temp=125
     - schematic
   * - startup
     - startup
     - <= 5 us
     - 0.9193
     - 1.394
     - ss_cold
     - extracted ddcc_in
   * - model_agreement
     - model
     - <= 1 LSB
     - 0
     - 0
     - tt sample 1
     - model against the whole circuit, extracted ddcc_in
   * - model_bench
     - model_tb
     - <= 0
     - 0
     - 0
     - no corner
     - model
   * - reset_test
     - reset_tb
     - <= 0
     - 0
     - 0
     - no corner
     - RTL in Icarus
   * - flow_setup_slow
     - flow
     - >= 0 ns
     - 8.991
     - 8.991
     - no corner
     - routed SAR
   * - flow_hold_slow
     - flow
     - >= 0 ns
     - 0.6306
     - 0.6306
     - no corner
     - routed SAR
   * - flow_setup_fast
     - flow
     - >= 0 ns
     - 9.693
     - 9.693
     - no corner
     - routed SAR
   * - flow_hold_fast
     - flow
     - >= 0 ns
     - 0.1589
     - 0.1589
     - no corner
     - routed SAR
   * - flow_derate
     - flow
     - >= 5 %
     - 5
     - 5
     - no corner
     - routed SAR
   * - flow_violations
     - flow
     - <= 0
     - 0
     - 0
     - no corner
     - routed SAR
   * - shifter_headroom
     - op_ddcc
     - >= 150 mV
     - 508.6 to 508.7
     - 225.8
     - ss_cold vcm=0.4
     - extracted ddcc_in
   * - fold_headroom
     - op_ddcc
     - >= 100 mV
     - 138.3
     - 126.6
     - ff_hot_1v62 vcm=0.4
     - extracted ddcc_in
   * - stack_saturation
     - op_ddcc
     - >= 20 mV
     - 45.83 to 58.11
     - 21.15
     - ff_hot_poly_high vcm=0.0
     - extracted ddcc_in
   * - x_saturation
     - op_ddcc
     - >= 20 mV
     - 97.56 to 97.57
     - 38.26
     - ss_hot vcm=0.0
     - extracted ddcc_in
   * - shifter_current_match
     - op_ddcc
     - <= 1 %
     - 0.02851 to 0.03283
     - 0.2089
     - ff_hot_poly_high vcm=0.0
     - extracted ddcc_in
   * - shifter_stability
     - loop_shifter
     - >= 45 deg
     - 53.46 to 55.33
     - 48.39
     - ff_hot_1v62 temp=125 vcm=0.0
     - extracted ddcc_in
   * - gain_mismatch
     - cmrr
     - >= 17.7 and <= 18.3 dB
     - 17.92 to 18.15
     - 18.2
     - ss_cold vcm=0.4 sample 4
     - extracted ddcc_in
   * - gain_3sigma
     - cmrr
     - >= 17.7 and <= 18.3 dB
     - 17.82 to 18.25
     - 18.27
     - ss_cold vcm=0.4, 3sigma of 16 samples
     - extracted ddcc_in
   * - cmrr_crossings
     - cmrr
     - >= 60 dB
     - n/a
     - 66.14
     - ff_hot_1v62 vcm=0.0 sample 15
     - extracted ddcc_in
   * - gain_mismatch_crossings
     - cmrr
     - >= 17.7 and <= 18.3 dB
     - n/a
     - 17.83
     - ff_hot_1v62 vcm=0.0 sample 16
     - extracted ddcc_in
   * - gain_3sigma_crossings
     - cmrr
     - >= 17.7 and <= 18.3 dB
     - n/a
     - 17.74
     - ff_hot_1v62 vcm=0.0, 3sigma of 16 samples
     - extracted ddcc_in
   * - psrr_100k
     - psrr
     - >= 60 dB
     - 64.81 to 64.82
     - 50.09
     - ss_cold vcm=0.0
     - extracted ddcc_in
   * - psrr_1m
     - psrr
     - >= 40 dB
     - 43.12 to 43.13
     - 39.38
     - ff_hot_poly_high vcm=0.0
     - extracted ddcc_in
   * - thd_margin
     - thd
     - <= -60 dBc
     - -69.64 to -69.63
     - -63.75
     - ff_hot vcm=0.4
     - extracted ddcc_in
   * - thd_shunt
     - thd_shunt
     - <= -55 dBc
     - -69.95
     - -57.14
     - ff_hot_1v62
     - extracted ddcc_in
   * - offset_hold
     - offset_hold
     - <= 1.5 mV
     - 0.1152 to 0.9103
     - 2.037
     - ss_cold sample 3
     - extracted ddcc_in
   * - offset_hold_3sigma
     - offset_hold
     - >= -1.5 and <= 1.5 mV
     - -1.735 to 1.456
     - 2.712
     - ss_cold, 3sigma of 16 samples
     - extracted ddcc_in
   * - offset_hold_crossings
     - offset_hold
     - <= 1.5 mV
     - n/a
     - 2.098
     - ff_hot_1v62 sample 4
     - extracted ddcc_in
   * - offset_hold_3sigma_crossings
     - offset_hold
     - >= -1.5 and <= 1.5 mV
     - n/a
     - -3.084
     - ff_hot_1v62, 3sigma of 16 samples
     - extracted ddcc_in
   * - release_vdd
     - supply_sweep
     - <= 1.45 V
     - 1.254
     - 1.355
     - ss_cold
     - extracted ddcc_in
   * - release_vdd_seeds
     - supply_sweep
     - <= 1.45 V
     - n/a
     - 1.363
     - ss_cold sample 7
     - extracted ddcc_in
   * - ibias_pin
     - op_amp
     - >= 350 mV
     - 804.4
     - 426.4
     - ss_cold
     - extracted ddcc_in
   * - classab_idle
     - op_amp
     - >= 3.0 uA
     - 8.354
     - 3.72
     - ss_cold
     - extracted ddcc_in
   * - dac_cascode_saturation
     - op_amp
     - >= 20 mV
     - 74.48
     - 24.07
     - ff_hot_1v62
     - extracted ddcc_in
   * - buffer_tail
     - op_buf
     - >= 150 mV
     - 261.8
     - 194.4
     - ss_cold
     - schematic
   * - z_copy
     - zcopy
     - <= 0.3 %
     - 0.1233
     - 0.2894
     - ff_hot_1v62
     - extracted ddcc_in
   * - z_copy_stress (stretch)
     - zcopy
     - <= 0.3 %
     - 0.5913
     - 6.136
     - ff_hot_1v62
     - extracted ddcc_in
   * - well_junction
     - well_tap
     - >= -400 mV
     - -369.8 to -249.9
     - -369.8
     - tt ramp=2e-08
     - extracted ddcc_in
   * - pair_match
     - ddcc_gm
     - <= 0.3 %
     - 0.05583 to 0.1353
     - 0.7959
     - ff_hot_1v62 vcm=0.0
     - extracted ddcc_in
   * - cal_residual
     - calibration
     - <= 1.0 LSB
     - 0.0319 to 0.7397
     - 0.7397
     - tt sample 4
     - extracted ddcc_in
   * - step_ring
     - step
     - <= 1 mV
     - 0.0001
     - 0.0001
     - tt
     - extracted ddcc_in
   * - step_overshoot
     - step
     - <= 10 %
     - 3.632
     - 6.454
     - ff_hot
     - extracted ddcc_in
   * - step_settle
     - step
     - <= 200 ns
     - 81.69
     - 176.1
     - ss_hot
     - extracted ddcc_in
   * - cm_step
     - cm_step
     - <= 100 ns
     - 74.55
     - 95.16
     - ff_hot_poly_high
     - extracted ddcc_in
   * - supply_step
     - supply_step
     - <= 200 ns
     - 121.3
     - 149.8
     - ss_hot
     - extracted ddcc_in
   * - enable_after_ramp
     - enable_after_ramp
     - <= 1.5 mV
     - n/a
     - 0.4722
     - ss_cold sample 5
     - extracted ddcc_in
   * - vr1_step
     - vr1
     - <= 10 mV
     - 1.054
     - 1.615
     - ss_cold
     - schematic
   * - comparator_decisions
     - comp
     - <= 0
     - 0
     - 0
     - tt
     - schematic
   * - dac_ref_peaking
     - dac_ref
     - <= 2.3 dB
     - 0 to 0.01034
     - 0.349
     - ff_hot_poly_high temp=-40
     - schematic
   * - dac_dnl
     - dac_blk
     - <= 0.5 LSB
     - 0.05278
     - 0.1894
     - ff_hot_1v62
     - schematic
   * - sar_search
     - reset_tb
     - <= 0
     - 0
     - 0
     - no corner
     - RTL in Icarus

.. results table end

Rows that are not met are listed with their reasons in ``signoff/pending``. ``pair_match`` is out
of reach with this topology at ff_hot with vcm = 0 (design notes, Input stage at the bottom of the
range), and the gain and gain-over-seeds rows that it feeds are met there.

Calibration yield
-----------------

.. yield table start

.. list-table::
   :header-rows: 1

   * - corner
     - parameter sets
     - within 1.5 mV
     - worst residual
     - codes reached
   * - tt
     - 1000
     - 1000 (100.0 %)
     - 0.970 mV
     - 5 to 56
   * - ss_cold
     - 1000
     - 1000 (100.0 %)
     - 1.038 mV
     - 7 to 60
   * - ss_hot
     - 1000
     - 1000 (100.0 %)
     - 0.877 mV
     - 11 to 50
   * - ff_hot
     - 1000
     - 1000 (100.0 %)
     - 0.992 mV
     - 10 to 49

.. yield table end

Plots
-----

Each plot names its run in its footer. They are drawn by ``make plots`` (``tools/plots.py``) from
the same sign-off run as the table, and from ``model/yield.txt``.

.. figure:: plots/gain.png

   Gain against frequency at the six corners, vcm = 0.4 V (``ac``, nominal, extracted
   ``ddcc_in``).

.. figure:: plots/thd_spectrum.png

   Output spectrum of the 100 kHz tone at 0.8 Vpp with antiphase drive, tt and the worst corner
   (ff_hot), vcm = 0.4 V (``thd``, nominal, extracted ``ddcc_in``).

.. figure:: plots/calibration.png

   A calibration transient with the trim code, tt, seed 1 (``calibration``, extracted
   ``ddcc_in``).

.. figure:: plots/yield.png

   Final trim codes of the model over 1,000 parameter sets a corner (``make yield``).

.. figure:: plots/ddcc_in_layout.png

   The drawn core ``ddcc_in`` (``make layout``).
