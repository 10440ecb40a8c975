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
rises on the twelfth rising CLK edge after EN, 11.5 us after it.

One output LSB of the trim is about 5.6 mV, or 0.70 mV referred to the input, and the span is
about +-22 mV referred to the input. The residual after calibration is at most half an LSB plus
the comparator's offset divided by the gain.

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
tools/results_table.py --rst build/signoff/kernelbridge`` and pasted here. The tt column spans the
typical corner's runs, and the worst figure is the one furthest on the wrong side of its limit, or
nearest to it, over the four corners of the specification (tt, ss_cold at 1.62 V and -40 C,
ss_hot at 1.62 V and 125 C, ff_hot at 1.98 V and 125 C). A place without "sample" is the nominal
netlist, and "sample N" is the mismatch draw of seed N. The view says whether the figure comes
from the model, from the schematic, or from a netlist that holds the extracted ``ddcc_in``.

.. results table start

.. results table end

Rows that are not met are listed with their reasons in ``signoff/pending``. ``pair_match`` is out
of reach with this topology at ff_hot with vcm = 0 (design notes, Input stage at the bottom of the
range), and the gain and gain-over-seeds rows that it feeds are met there.

Calibration yield
-----------------

.. yield table start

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
