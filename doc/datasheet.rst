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
end of -40 to 125 C (both ends at tt). The nominal part drifts by 0.3 uV/C at tt and 1.1 uV/C at ss_hot
(scratch copy of the bench, code 32, extracted ``ddcc_in``), so the drift is set by mismatch.
Over seeds 1 to 16 at each corner (``offset_hold``, extracted ``ddcc_in``, generated by ``make
datasheet`` from the sign-off run) the drift and the far-end offset spread as follows. The
three-sigma figures are the mean plus or minus three sigma of the 16 seeds, which the
``offset_hold_3sigma`` row holds to the specification's 1.5 mV.

.. drift table start

.. list-table::
   :header-rows: 1

   * - corner
     - drift, median magnitude
     - drift, sigma
     - drift, mean + 3 sigma magnitude
     - far-end offset, mean - 3 sigma to mean + 3 sigma
   * - tt
     - 2.4 uV/C
     - 3.7 uV/C
     - 11.4 uV/C
     - -1.60 to 1.17 mV
   * - ss_cold
     - 3.5 uV/C
     - 3.9 uV/C
     - 13.6 uV/C
     - -1.77 to 2.33 mV
   * - ss_hot
     - 3.6 uV/C
     - 3.8 uV/C
     - 13.5 uV/C
     - -2.40 to 1.78 mV
   * - ff_hot
     - 2.7 uV/C
     - 4.2 uV/C
     - 13.9 uV/C
     - -2.32 to 2.06 mV

Half an LSB of residual (0.35 mV) and the largest three-sigma drift above (13.9 uV/C) reach 1.5 mV after 83 C, so a part that must hold 1.5 mV is calibrated again (EN low, then high) once its temperature has moved by 80 C since the last enable.

.. drift table end

Gain over mismatch
------------------

The gain rests on matched resistors, the pairs and the class-AB copy, so it spreads over mismatch.
Over seeds 1 to 16 of the ``cmrr`` run (10 kHz, extracted ``ddcc_in``) its sigma is 0.061 to
0.091 dB, and the mean plus or minus three sigma spans these ranges (generated by ``make
datasheet`` from the sign-off run):

.. gain table start

.. list-table::
   :header-rows: 1

   * - corner
     - vcm = 0
     - vcm = 0.4 V
   * - tt
     - 17.81 to 18.25 dB
     - 17.82 to 18.27 dB
   * - ss_cold
     - 17.79 to 18.34 dB
     - 17.79 to 18.32 dB
   * - ss_hot
     - 17.85 to 18.22 dB
     - 17.86 to 18.23 dB
   * - ff_hot
     - 17.71 to 18.15 dB
     - 17.79 to 18.23 dB

.. gain table end

Every seed's gain lies between 17.79 and 18.27 dB, but at ss_cold the mean plus three sigma
reaches 18.34 dB, over the specification's 18.3 dB, and the ``gain_3sigma`` row stands in
``signoff/pending``. The spread comes mostly from the class-AB output units, which idle near weak
inversion at ss_cold, and from the shifter sinks, whose current the pair units copy (design notes,
The gain spread follows the shifter loops' current setters). On another draw of 16 seeds the same
estimate moves by about 0.1 dB.

THD for the 100 kHz tone at 0.8 Vpp is -69.8 dBc at tt, -64.2 dBc at ss_cold, -70.3 dBc at ss_hot
and -63.1 dBc at ff_hot (``thd``, vcm = 0 and 0.4 V alike within 0.1 dB, nominal, extracted
``ddcc_in``).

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
     - 18.02 to 18.03
     - 17.92
     - ff_hot vcm=0.0
     - extracted ddcc_in
   * - bandwidth
     - ac
     - >= 10 MHz
     - 17.67 to 17.74
     - 14.33
     - ss_hot vcm=0.4
     - extracted ddcc_in
   * - thd
     - thd
     - <= -55 dBc
     - -69.77
     - -63.12
     - ff_hot vcm=0.4
     - extracted ddcc_in
   * - thd_stretch (stretch)
     - thd
     - <= -65 dBc
     - -69.77
     - -63.12
     - ff_hot vcm=0.4
     - extracted ddcc_in
   * - cmrr
     - cmrr
     - >= 60 dB
     - 74.85 to 103.6
     - 64.33
     - ff_hot vcm=0.0 sample 5
     - extracted ddcc_in
   * - pretrim_offset (stretch)
     - offset_dc
     - <= 20 mV
     - 2.066 to 7.49
     - 8.9
     - ss_cold sample 3
     - extracted ddcc_in
   * - offset
     - calibration
     - <= 1.5 mV
     - 0.0653 to 0.4984
     - 0.4984
     - tt sample 2
     - extracted ddcc_in
   * - cal_time
     - calibration
     - <= 16 us
     - 11.5
     - 11.51
     - ff_hot sample 1
     - extracted ddcc_in
   * - trim_range
     - dac
     - >= 20 mV
     - 21.77
     - 21.72
     - ff_hot
     - extracted ddcc_in
   * - supply_current
     - idd
     - <= 1.2 mA
     - 0.9402
     - 0.9402
     - tt
     - extracted ddcc_in
   * - noise (stretch)
     - noise
     - <= 25 nV/rtHz
     - 126.1
     - 143.2
     - ss_hot
     - extracted ddcc_in
   * - function_tt
     - function
     - >= 17.7 and <= 18.3 dB
     - 18.03
     - 18.03
     - tt
     - extracted ddcc_in
   * - function
     - function
     - >= 17.7 and <= 18.3 dB
     - 18.03
     - 18.06
     - ss_cold
     - extracted ddcc_in
   * - ddcc_stability
     - loop_ddcc
     - >= 45 deg
     - 73.29 to 73.58
     - 72.38
     - ff_hot temp=125
     - extracted ddcc_in
   * - buffer_stability
     - loop_buf
     - >= 45 deg
     - 56.94 to 66.22
     - 47.7
     - ff_hot temp=125
     - schematic
   * - startup
     - startup
     - <= 5 us
     - 0.9195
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
     - 512.4 to 512.5
     - 219.5
     - ss_cold vcm=0.0
     - extracted ddcc_in
   * - fold_headroom
     - op_ddcc
     - >= 100 mV
     - 136.1
     - 131.6
     - ff_hot vcm=0.4
     - extracted ddcc_in
   * - stack_saturation
     - op_ddcc
     - >= 20 mV
     - 45.21 to 56.87
     - 28.52
     - ff_hot vcm=0.4
     - extracted ddcc_in
   * - x_saturation
     - op_ddcc
     - >= 20 mV
     - 93.75 to 93.78
     - 40.51
     - ss_hot vcm=0.4
     - extracted ddcc_in
   * - shifter_current_match
     - op_ddcc
     - <= 1 %
     - 0.02958 to 0.03318
     - 0.1264
     - ff_hot vcm=0.0
     - extracted ddcc_in
   * - shifter_stability
     - loop_shifter
     - >= 45 deg
     - 49.63 to 52.51
     - 46.06
     - ss_cold temp=-40 vcm=0.0
     - extracted ddcc_in
   * - gain_mismatch
     - cmrr
     - >= 17.7 and <= 18.3 dB
     - 17.9 to 18.21
     - 18.27
     - ss_cold vcm=0.0 sample 5
     - extracted ddcc_in
   * - gain_3sigma
     - cmrr
     - >= 17.7 and <= 18.3 dB
     - 17.81 to 18.27
     - 18.34
     - ss_cold vcm=0.0, 3sigma of 16 samples
     - extracted ddcc_in
   * - thd_margin
     - thd
     - <= -60 dBc
     - -69.77
     - -63.12
     - ff_hot vcm=0.4
     - extracted ddcc_in
   * - offset_hold
     - offset_hold
     - <= 1.5 mV
     - 0.1413 to 0.9526
     - 1.674
     - ss_hot sample 3
     - extracted ddcc_in
   * - offset_hold_3sigma
     - offset_hold
     - >= -1.5 and <= 1.5 mV
     - -1.596 to 1.17
     - -2.402
     - ss_hot, 3sigma of 16 samples
     - extracted ddcc_in
   * - release_vdd
     - supply_sweep
     - <= 1.45 V
     - 1.258
     - 1.351
     - ss_cold
     - extracted ddcc_in
   * - release_vdd_seeds
     - supply_sweep
     - <= 1.45 V
     - n/a
     - 1.371
     - ss_cold sample 8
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
     - 8.893
     - 3.896
     - ss_cold
     - extracted ddcc_in
   * - dac_cascode_saturation
     - op_amp
     - >= 20 mV
     - 60.41
     - 36.96
     - ff_hot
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
     - 0.1405
     - 0.2758
     - ss_hot
     - extracted ddcc_in
   * - z_copy_stress (stretch)
     - zcopy
     - <= 0.3 %
     - 0.6765
     - 3.268
     - ss_hot
     - extracted ddcc_in
   * - well_junction (stretch)
     - well_tap
     - >= -400 mV
     - -531.3 to -398.3
     - -611.9
     - ff_hot ramp=2e-08
     - extracted ddcc_in
   * - pair_match
     - ddcc_gm
     - <= 0.3 %
     - 0.07613 to 0.2648
     - 1.135
     - ff_hot vcm=0.0
     - extracted ddcc_in
   * - cal_residual
     - calibration
     - <= 1.0 LSB
     - 0.0926 to 0.707
     - 0.707
     - tt sample 2
     - extracted ddcc_in
   * - step_ring
     - step
     - <= 1 mV
     - 0
     - 0.0001
     - ss_cold
     - extracted ddcc_in
   * - step_overshoot
     - step
     - <= 10 %
     - 2.813
     - 3.976
     - ff_hot
     - extracted ddcc_in
   * - step_settle
     - step
     - <= 200 ns
     - 90.11
     - 158.7
     - ss_hot
     - extracted ddcc_in
   * - enable_after_ramp
     - enable_after_ramp
     - <= 1.5 mV
     - n/a
     - 0.4455
     - ss_cold sample 6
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
     - 0 to 0.008081
     - 0.1705
     - ss_cold temp=-40
     - schematic
   * - dac_dnl
     - dac_blk
     - <= 0.5 LSB
     - 0.06951
     - 0.1553
     - ff_hot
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
     - 0.767 mV
     - 7 to 54
   * - ss_cold
     - 1000
     - 1000 (100.0 %)
     - 0.857 mV
     - 8 to 58
   * - ss_hot
     - 1000
     - 1000 (100.0 %)
     - 0.675 mV
     - 12 to 49
   * - ff_hot
     - 1000
     - 1000 (100.0 %)
     - 0.709 mV
     - 12 to 49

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
