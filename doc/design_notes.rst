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
``dac`` also had a ``save`` line that dropped the vector it later read (``v(hi)``), and
``function`` read ``v(vref)`` without saving it. Both decks now save what they use.

The THD record started after its analysis window
------------------------------------------------

``thd`` saved from 20 us and analysed from 20 us, and the first saved point fell just after the
window's start. The record now starts at 19 us.

VR1 rang with Y3's followers
----------------------------

With the first conveyor core, the amplifier alone broke into a 60 to 240 MHz oscillation at
ss_cold after a 5 mV input step, with VR1 and X swinging by 0.1 V and more (the deck that is now
the ``step`` bench, ss_cold, nominal, schematic: 74.6 mV of ringing left at OUT). The whole-circuit benches at ss_cold slowed from half a minute to over ten. The VR1
follower in ``bias`` had its dominant pole on its internal node, so its output looked inductive
(``vr1`` bench, ss_cold, nominal, schematic: 185 ohm at 10 MHz and rising), and the gates of the Y3 shifter and pair rang against it. Either
2 pF on X or 5 pF on VR1 stopped it. We moved the follower's compensation to its output: the 0.3
pF on the internal node is gone and 5 pF of MIM sits on VR1, which is now the dominant pole. In the ``vr1``
bench at tt (nominal, schematic), VR1's impedance at 10 MHz fell from 227 to 36 ohm, and its step
for the full R1 current stays at 0.9 mV. The same input step is now the ``step`` bench, whose ``step_ring`` row holds the ringing
left 0.9 us after the step below 1 mV at every corner.

The shifter loops were nearly unstable
--------------------------------------

The flipped-voltage-follower shifters in ``ddcc_in`` had about 11 degrees of phase margin near
245 MHz. Larger pair units made them oscillate at 75 MHz with 0.4 V peak to peak on the pair
sources. ``loop_ddcc`` breaks only the X loop in AC, so it did not show this, and a transient of
the amplifier found it. Each shifter now has 0.1 pF from its loop node to its output, which
gives 70 to 95 degrees. These margins come from a loop-gain run of one shifter at tt (nominal,
schematic) made with a scratch deck that is not in the project. The ``step`` bench now shows the
whole amplifier free of ringing at every corner.

The gain fell 5 percent at vcm = 0
----------------------------------

``ddcc_gm`` at tt (nominal, schematic) gave a follow error of 4.9 % at vcm = 0 against 0.6 % at 0.4 V. The fold nodes
sat at 0.28 V, but the gate-tied cascodes of pair A put their sources only about 0.3 V above the
input, so at vcm = 0 the cascodes went into triode, and the pairs after them. The fold nodes now
sit at 0.14 V (0.115 V at ss_cold), with wide NMOS units for a low saturation voltage and wide
pair cascodes for a low VSG. The follow error is now 0.215 % at vcm = 0 and 0.211 % at 0.4 V.

THD of -49 dBc came from the Z copy
-----------------------------------

A DC sweep of the conveyor loop at tt (nominal, schematic, a scratch script that is not in the
project, whose harmonics agreed with ``thd`` within 0.3 dB on the first core) showed that the follow path alone gave -56 to -59 dBc, while the
Z current gave -49 dBc, almost all second harmonic. The X-side NMOS cascode went into triode with
X low, and the L = 0.5 cascodes had so little gain that the PMOS and NMOS halves of the class-AB
copy copied with different ratios (0.993 and 1.005), since X sits at 0.42 V and Z at 0.8 V. The
handover between the halves turned that into HD2. Cascodes of L = 1, output units of L = 1 and
new cascode bias brought ``thd`` at tt (nominal, schematic) to -65.8 dBc (vcm 0) and -66.0 dBc
(vcm 0.4).

Pair mismatch spread the gain by 0.6 dB
---------------------------------------

``cmrr`` over seeds 1 to 16 at tt (schematic) gave differential gains from 17.65 to 18.28 dB, because the gain
rests on the gm of pair A matching pair B. Source degeneration of every pair and follower unit
(7.4 kOhm of res_high_po, gm R near 0.6) and units of twice the area brought the spread to 17.73
to 18.21 dB and the worst CMRR from 52 to 66.8 dB. Degeneration lowers the pairs' gm, so the
fold sinks' noise is referred higher (next note).

Compensation on X peaked the gain
---------------------------------

The Z copy also copies the current into the X-loop compensation capacitors, so capacitance on X
puts a zero into the Z current at 1/(2 pi R1 C). Large capacitors gave up to 3 dB of peaking, and
with degeneration they cut the follower's bandwidth to 6 MHz (``ac`` at tt, nominal, schematic,
on candidate netlists). They were sized against the whole amplifier's AC response: 0.01 dB of
peaking and 26 MHz in the same bench.

Input noise is four times the budget
------------------------------------

With the first conveyor core, ``noise`` at tt (nominal, schematic) gave 87.8 nV/rtHz against
the stretch row's 25. R1 itself shows its 4kTR (5.81 nV/rtHz against 5.75 for 2 kOhm), so the resistor model is not silent. The per-device
contributions from the same ``.noise`` run put about 84 nV/rtHz in ``ddcc_in``, and 60 of that in
the twelve fold sinks of the four level shifters (about 17 nV/rtHz each). Their noise current flows
straight into the shifter outputs, which set the pair sources. Degeneration of the pairs (previous
notes) raised the figure to 116 nV/rtHz (same bench), because it lowers the gm that refers the
sinks' noise to the input, and a candidate of the reworked core without it gave 75 nV/rtHz. The fold sinks, mostly their flicker
noise at 100 kHz, still dominate. The row stands in ``signoff/pending``.

Two instances shared a name in ddcc_in
--------------------------------------

The first ``ddcc_in`` named both a PMOS bias source and an NMOS fold cascode ``XPG1``, and the
same for ``XPG2``. Two devices with one name cannot be told apart in a probe, a mismatch
draw or LVS. The bias sources are now ``XPV1`` and ``XPV2``.

CI ran the limits file as a configuration
-----------------------------------------

The first ``.ci/run`` on a fresh clone failed: ``make signoff`` ran ``signoff run`` on every
``signoff/*.toml``, which includes ``kernelbridge.limits.toml``, a file that the configuration
includes and that has no benches of its own. The Makefile now leaves out ``*.limits.toml``.
