Design notes
============

Each entry is a failure that we met while building kernelbridge, with its cause and its fix. The
figures name the bench, corner, seed and view that gave them.

Comparator kickback trimmed the output 15 mV high
-------------------------------------------------

The first whole-circuit calibration (``calibration``, tt, seeds 1 to 6, schematic) ended with
1.8 to 2.7 mV of input-referred offset, every seed on the same side. The search record showed the
comparator calling OUT low while OUT sat 5.9 and 11.7 mV above VREF. The StrongARM input pair
(two 8/2 um devices a side) has about 0.25 pF of gate, and when the tail switch fires, the tail
node falls and drags both gates down. VREF comes through 10 ohm and recovers at once, but OUT is
the closed-loop buffer output with 2 pF on it, so it stays low during the decision. The result is
a systematic comparator offset of roughly 15 mV at OUT.

We put an identical RC (20 kOhm of res_high_po and a 1 pF MIM capacitor) in front of each
comparator input. The kick now lands on two equal capacitors behind two equal resistors, so it is
common mode, and the 20 ns time constant is short against the 500 ns that OUT has to settle.
The same run then gave 0.06 to 0.55 mV after trim, with residuals of 0.08 to 0.78 LSB.

The trim pins were read past the end of the record
--------------------------------------------------

``meas ... at=24u`` on the trim pins failed with "out of interval" because the last time point of
a 24 us transient lands a hair before 24 us. The bench now writes the pins into its record, and
``tools/measure.py`` reads the code from the last row.

Single-point analyses in ngspice
--------------------------------

Three benches failed on ngspice's control language rather than on the circuit. ``meas`` does not
work on a noise analysis, so ``noise`` runs one frequency point and reads ``inoise_spectrum``
directly. A one-point AC or operating-point result is a scalar and cannot be indexed, and every
``op`` or ``ac`` opens a new plot in which the earlier vectors are not visible. ``cmrr`` and
``dac`` carry their numbers between analyses in shell variables (``set name = "$&vector"``).

The THD record started after its analysis window
------------------------------------------------

``thd`` saved from 20 us and analysed from 20 us, and the first saved point fell just after the
window's start. The record now starts at 19 us.

Input noise is four times the budget
------------------------------------

``noise`` at tt (schematic) gives 87.8 nV/rtHz against the stretch row's 25. R1 itself shows its
4kTR (5.81 nV/rtHz against 5.75 for 2 kOhm), so the resistor model is not silent. The per-device
contributions from the same ``.noise`` run put about 84 nV/rtHz in ``ddcc_in``, and 60 of that in
the twelve fold sinks of the four level shifters (about 17 nV/rtHz each). Their noise current flows
straight into the shifter outputs, which set the pair sources. It stands in ``signoff/pending``.
