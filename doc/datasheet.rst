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
matched res_high_po units, so it does not depend on any transconductance.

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
     - 10 uA bias current, sunk from the pin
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
end of -40 to 125 C (both ends at tt). The nominal part drifts by less than 0.6 uV/C at every corner
(scratch copy of the bench, code 32, extracted ``ddcc_in``), so the drift is set by mismatch.
Over seeds 1 to 16 (``offset_hold``, extracted ``ddcc_in``) the typical drift is 2.6 uV/C at tt
(the median of the seeds' magnitudes, with a sigma of 4.6 uV/C), and the worst is 14.7 uV/C at
ff_hot. The offset at the far end is at most 0.86 mV at tt, 1.84 mV at ss_cold, 1.81 mV at ss_hot
and 2.24 mV at ff_hot, where 5 of the 16 seeds exceed the specification's 1.5 mV, and the
``offset_hold`` row stands in ``signoff/pending``.

A part that must hold 1.5 mV over the whole range should be calibrated again (EN low, then high)
once its temperature has moved by more than 75 C since the last enable. Half an LSB of residual
and the worst drift above, 14.7 uV/C, reach 1.5 mV after about 78 C.

Gain over mismatch
------------------

The gain rests on matched resistors, the pairs and the class-AB copy, so it spreads over mismatch.
Over seeds 1 to 16 of the ``cmrr`` run (10 kHz, extracted ``ddcc_in``) its sigma is 0.060 to
0.082 dB, and the mean plus or minus three sigma spans these ranges:

.. list-table::
   :header-rows: 1

   * - corner
     - vcm = 0
     - vcm = 0.4 V
   * - tt
     - 17.82 to 18.24 dB
     - 17.84 to 18.25 dB
   * - ss_cold
     - 17.83 to 18.32 dB
     - 17.81 to 18.31 dB
   * - ss_hot
     - 17.84 to 18.20 dB
     - 17.86 to 18.21 dB
   * - ff_hot
     - 17.71 to 18.11 dB
     - 17.79 to 18.21 dB

At ss_cold the upper end lies 0.02 dB beyond the specification's 18.3 dB, and the
``gain_3sigma`` row stands in ``signoff/pending``. THD for the 100 kHz tone at 0.8 Vpp is -68.9 dBc
at tt, -64.1 dBc at ss_cold, -68.2 dBc at ss_hot and -62.6 dBc at ff_hot (``thd``, vcm = 0 and
0.4 V alike within 0.1 dB, nominal, extracted ``ddcc_in``).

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
ss_hot at 1.62 V and 125 C, ff_hot at 1.98 V and 125 C). A place without "sample" is the nominal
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
     - 18.01 to 18.03
     - 17.9
     - ff_hot vcm=0.0
     - extracted ddcc_in
   * - bandwidth
     - ac
     - >= 10 MHz
     - 20.49 to 20.67
     - 12.56
     - ss_cold vcm=0.4
     - extracted ddcc_in
   * - thd
     - thd
     - <= -55 dBc
     - -66.03 to -66.02
     - -56.91
     - ss_cold vcm=0.0
     - extracted ddcc_in
   * - thd_stretch (stretch)
     - thd
     - <= -65 dBc
     - -66.03 to -66.02
     - -56.91
     - ss_cold vcm=0.0
     - extracted ddcc_in
   * - cmrr
     - cmrr
     - >= 60 dB
     - 83.03 to 104.9
     - 63.95
     - ff_hot vcm=0.0 sample 14
     - extracted ddcc_in
   * - pretrim_offset (stretch)
     - offset_dc
     - <= 20 mV
     - 0.8344 to 8.434
     - 9.968
     - ff_hot sample 3
     - extracted ddcc_in
   * - offset
     - calibration
     - <= 1.5 mV
     - 0.0714 to 0.3697
     - 0.5149
     - ff_hot sample 6
     - extracted ddcc_in
   * - cal_time
     - calibration
     - <= 16 us
     - 11.5
     - 11.51
     - ff_hot sample 6
     - extracted ddcc_in
   * - trim_range
     - dac
     - >= 20 mV
     - 21.77
     - 21.76
     - ss_hot
     - extracted ddcc_in
   * - supply_current
     - idd
     - <= 1.2 mA
     - 0.8579
     - 0.8579
     - tt
     - extracted ddcc_in
   * - noise (stretch)
     - noise
     - <= 25 nV/rtHz
     - 127.2
     - 144.4
     - ss_hot
     - extracted ddcc_in
   * - function_tt
     - function
     - >= 17.7 and <= 18.3 dB
     - 18.02
     - 18.02
     - tt
     - extracted ddcc_in
   * - function
     - function
     - >= 17.7 and <= 18.3 dB
     - 18.02
     - 18.05
     - ss_cold
     - extracted ddcc_in
   * - ddcc_stability
     - loop_ddcc
     - >= 45 deg
     - 68.78 to 70.41
     - 68.78
     - tt temp=-40
     - extracted ddcc_in
   * - buffer_stability
     - loop_buf
     - >= 45 deg
     - 60.09 to 69.31
     - 50.6
     - ff_hot temp=125
     - schematic
   * - startup
     - startup
     - <= 5 us
     - 0.1582
     - 0.3091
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
     - 516.7 to 516.8
     - 225.5
     - ss_cold vcm=0.0
     - extracted ddcc_in
   * - fold_headroom
     - op_ddcc
     - >= 100 mV
     - 133.9
     - 130.3
     - ff_hot vcm=0.4
     - extracted ddcc_in
   * - stack_saturation
     - op_ddcc
     - >= 20 mV
     - 45.74 to 54.62
     - 22.92
     - ff_hot vcm=0.0
     - extracted ddcc_in
   * - x_saturation
     - op_ddcc
     - >= 20 mV
     - 102.4
     - 29.43
     - ss_hot vcm=0.4
     - extracted ddcc_in
   * - gain_mismatch
     - cmrr
     - >= 17.7 and <= 18.3 dB
     - 17.87 to 18.19
     - 18.3
     - ss_cold vcm=0.0 sample 4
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
     - 0.1061
     - 0.2702
     - ss_hot
     - extracted ddcc_in
   * - z_copy_stress (stretch)
     - zcopy
     - <= 0.3 %
     - 0.4307
     - 2.28
     - ss_hot
     - extracted ddcc_in
   * - well_junction (stretch)
     - well_tap
     - >= -400 mV
     - -781.3 to -492.5
     - -795.7
     - ff_hot ramp=2e-08
     - extracted ddcc_in
   * - pair_match
     - ddcc_gm
     - <= 0.3 %
     - 0.1405 to 0.3342
     - 1.38
     - ff_hot vcm=0.0
     - extracted ddcc_in
   * - cal_residual
     - calibration
     - <= 1.0 LSB
     - 0.1012 to 0.5244
     - 0.7304
     - ff_hot sample 6
     - extracted ddcc_in
   * - step_ring
     - step
     - <= 1 mV
     - 0
     - 0
     - tt
     - extracted ddcc_in
   * - step_overshoot
     - step
     - <= 10 %
     - 1.933
     - 2.458
     - ff_hot
     - extracted ddcc_in
   * - step_settle
     - step
     - <= 200 ns
     - 106.9
     - 166.2
     - ss_cold
     - extracted ddcc_in
   * - enable_after_ramp
     - enable_after_ramp
     - <= 1.5 mV
     - n/a
     - 0.2584
     - ss_cold sample 1
     - extracted ddcc_in
   * - vr1_step
     - vr1
     - <= 10 mV
     - 0.9078
     - 1.237
     - ss_hot
     - schematic
   * - comparator_decisions
     - comp
     - <= 0
     - 0
     - 0
     - tt
     - schematic
   * - dac_dnl
     - dac_blk
     - <= 0.5 LSB
     - 0.04979
     - 0.106
     - ss_cold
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
     - 0.798 mV
     - 14 to 48
   * - ss_cold
     - 1000
     - 1000 (100.0 %)
     - 0.782 mV
     - 13 to 51
   * - ss_hot
     - 1000
     - 1000 (100.0 %)
     - 0.873 mV
     - 18 to 45
   * - ff_hot
     - 1000
     - 1000 (100.0 %)
     - 0.771 mV
     - 20 to 47

.. yield table end

Plots
-----

Each plot names its run in its footer. They are drawn by ``make plots`` (``tools/plots.py``) from
the same sign-off run as the table, and from ``model/yield.txt``.

.. figure:: plots/gain.png

   Gain against frequency at the four corners, vcm = 0.4 V (``ac``, nominal, extracted
   ``ddcc_in``).

.. figure:: plots/thd_spectrum.png

   Output spectrum of the 100 kHz tone at 0.8 Vpp, tt and ss_cold, vcm = 0.4 V (``thd``, nominal,
   extracted ``ddcc_in``).

.. figure:: plots/calibration.png

   A calibration transient with the trim code, tt, seed 1 (``calibration``, extracted
   ``ddcc_in``).

.. figure:: plots/yield.png

   Final trim codes of the model over 1,000 parameter sets a corner (``make yield``).

.. figure:: plots/ddcc_in_layout.png

   The drawn core ``ddcc_in`` (``make layout``).
