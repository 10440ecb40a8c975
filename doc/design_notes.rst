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

Input stage at the bottom of the range
--------------------------------------

The first core failed at ff_hot with vcm = 0: gain 16.63 dB, CMRR 37.4 dB and a follow error of
14.9 % (``ac``, ``cmrr`` and ``ddcc_gm``, ff_hot, schematic). A pair unit's drain can sit at most
one \|Vt\| above its gate. The lvt \|Vt\| is 0.19 V at ff_hot, so with the gate at -25 mV the drain
must stay under about 0.16 V, while the fold sinks need 0.10 V. A gate-tied PMOS cascode sits in
that 60 mV window with no VSD left. Stacking differently does not change the sum. Between an input
at -25 mV and the fold node, the unit, its cascode and the sink share VSG(unit) + Y - V(fold),
and only the unit's \|Vt\| can grow it.

We tried these on candidate netlists (``ddcc_gm``, nominal, schematic, the block fixture with VR1
held at 0.42 V; follow error at ff_hot with vcm 0 and 0.4 V):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Candidate
     - vcm 0
     - vcm 0.4
   * - First core, fold node at 0.174 V
     - 14.9 %
     - 0.80 %
   * - No pair cascodes, fold level from a replica
     - 5.9 %
     - 1.37 %
   * - Wide gate-tied cascodes (150/0.7) on every unit
     - 8.46 %
     - 1.11 %
   * - Narrow cascodes, for tracking
     - 7.6 to 9.8 %
     -
   * - Wells at VDD (tt and ss_cold at vcm 0: 3.0 and 3.7 %)
     - 1.08 %
     -
   * - No cascodes, wells held 0.3 V above the source by an ideal source
     - 2.9 %
     -
   * - Wide cascodes, wells lifted 0.3 V by 5 uA into 60 kOhm
     - 3.45 %
     - 1.08 %
   * - The same with each cascode in its unit's well
     - 2.44 %
     - 1.12 %

Wells at VDD fixed ff_hot but cost the other corners, because the lift then grows with VDD less
the source, and pair B (at VR1) and pair A (at the input) see different lifts, so their \|Vt\| part.
The last candidates lift every well by a fixed amount over its shifter node instead. At ss_cold
the lift source for pair B's wells ran out of room under VDD while pair A's did not, and the
follow error at ss_cold with vcm = 0 rose to 1.47 %.

The core as built keeps four wells, one for each shifter node Sk, holding the follower on Sk, the
pair units fed from Sk and the cascodes of all three. ``ddcc_fold`` lifts each well above its Sk
with a current into 60 kOhm. The current was then (VDD - VSG)/R of a regular-Vt diode, so the
lift followed the room that the corner has: 0.43 V at ff_hot, 0.30 V at tt and 0.16 V at ss_cold
(``ddcc_gm`` operating point, vcm = 0, nominal, schematic). The note on THD with the tone on one
input gives the lift that replaced it. A unit's VSD is VSG(follower) less
VSG(cascode), which the lift does not change, so the cascodes' W/L splits the room between unit and
cascode. At 150/0.7 the units kept -2 mV at ff_hot, at 150/0.35 the cascodes kept -78 mV, and
300/0.7 leaves 25 and 23 mV (``op_ddcc``, ff_hot, vcm = 0, nominal, schematic).

At 125 C the X loop's DC gain is 44 to 48 dB (``loop_ddcc``, schematic), which alone leaves a
follow error of 0.4 to 0.6 %. Most of the rest at ff_hot with vcm = 0 is the pair units' output
conductance with 23 mV of room. So ``pair_match`` stays at 1.28 % there, 0.36 % at vcm = 0.4, and
0.33 to 0.38 % at tt and ss_hot with vcm = 0, against 0.3 % (``ddcc_gm``, nominal, extracted
``ddcc_in``). It is listed in ``signoff/pending`` as out of reach with this topology. The gain, CMRR
and gain-over-seeds rows, which the follow error feeds, are met at every corner: gain 17.91 dB at
worst, CMRR 65.8 dB on the worst of 16 seeds, and every seed's gain between 17.80 and 18.14 dB
(``ac`` and ``cmrr``, extracted ``ddcc_in``).

The summing mirror held an X-loop offset at ff_hot
--------------------------------------------------

With the lifted core, ``op_ddcc`` printed no figure at ff_hot: X sat 9 to 11 mV below where the
input put it, at both common modes (ff_hot, nominal, schematic). The summing mirror in
``ddcc_fold`` uses the low-voltage cascode connection, whose diode-side cascode needs VSG(mirror)
less VSD(mirror) to exceed its own VDSAT. With lvt mirror devices VSG is only 0.27 V at ff_hot, so
that cascode sat in triode (84 mV against 144 mV), the two sides of the mirror ran at different
VSD, and the 1 uA difference had to come from the pairs. Regular-Vt mirror devices keep the same
output swing, because only the node between the sides moves, and give VSG near 0.7 V. The offset
went and ``op_ddcc`` prints at every corner.

The block benches held VR1 at 0.42 V
------------------------------------

``bias`` makes VR1 from a divider of VDD, but the conveyor fixture of the block benches held it at
0.42 V at every corner. At 1.62 V the real VR1 was 0.378 V, and X at the bottom of its swing was
0.318 V. The fixture now follows VDD, and then ``zcopy`` failed at ss_hot with 0.52 % (schematic),
because the X sink and its cascode had no room. VR1 is now a quarter of VDD (0.405 V at 1.62 V).
The Z copy then gave 0.256 % at ss_hot, and the top of pair B's shifters still keeps 211 mV at
ss_cold (``op_ddcc``, schematic).

VR1's follower oscillated under load
------------------------------------

``vr1_step`` gave 18.4 mV at ss_hot and 17.4 mV at ff_hot (``vr1``, schematic). The shunt was not
short of current: VR1 moved only 1.2 mV at DC. The loop broken at the gate of XM2 crossed unity gain
at 50 to 140 MHz with 0 to 11 degrees of margin at every corner, because the internal node and VR1
acted as two integrators. A load step set off a 20 to 90 MHz limit cycle of 70 to 180 mV peak to
peak at the hot corners, and the bench's averages read its offset. The 5 pF load now hangs from
590 ohm, whose zero near 54 MHz gives 36 to 66 degrees over corners and loads. The step is now 1.24
mV at worst (``vr1``, ss_hot, schematic).

The Z copy lost accuracy at low X
---------------------------------

``zcopy`` gave 0.83 % at ff_hot (schematic). The worst point was X 60 mV below VR1 for every Z
level, where the X-side NMOS cascode kept 0.12 to 0.14 V of VDS and had a gds of 85 to 105 uS
against 5 to 8 uS on the Z side. The cascodes are now 300 um wide, and a wider bias diode splits X
evenly between the sinks and the cascode. With VR1 at a quarter of VDD (above) the row is met.

The Z copy set the gain spread over seeds
-----------------------------------------

With the lifted core, ``cmrr`` over seeds 1 to 16 gave gains of 17.64 to 18.58 dB at ss_cold
(sigma 0.22 dB, schematic). ``zcopy`` over the same seeds had an error sigma of 1.05 % at ss_cold,
against 0.59 % for the follow ratio in ``ddcc_gm``, so the copy dominated. The class-AB output
units went from 8/1 to 16/2 um, four times the area at the same W/L, and the gain at ss_cold then
spread by sigma 0.125 dB. The ``gain_mismatch`` row holds every seed of the CMRR run to the
specification's gain limits.

The class-AB replica no longer matched the output units
-------------------------------------------------------

When the output units of ``ddcc_out`` went from 8/1 to 16/2 um, the replicas in ``ddcc_fold``
(XONR and XOPR) that set their idle current stayed at 8/1, found by reading the change afterwards.
The two have the same W/L but not the same threshold, so the idle current was set by an accident
of the model: 8.7 uA a unit at tt and 3.1 uA at ss_cold, against 7.7 and 2.1 uA with a matched 16/2
replica (``op_ddcc`` operating point, vcm = 0.4, nominal, extracted ``ddcc_in``). With a matched replica
THD at ss_cold rose to -56.1 dBc, and a 12/2 replica put ``z_copy`` at 0.300 % at ss_hot. The replicas
are now 14/2, 7/8 of a unit, which gives 8.8 uA a unit at tt, -57.0 dBc and 0.270 % (``thd`` and
``zcopy``, nominal, extracted ``ddcc_in``).

Less X compensation gave 13.7 % overshoot
-----------------------------------------

The larger output units added gate capacitance on OUTP and OUTN, and the X loop's unity gain fell
from 26 to 45 MHz to 12 to 17 MHz (``loop_ddcc``, schematic). We halved the compensation into the
fold (XCA and XCB) to win it back, and ``step`` then overshot by 13.7 % at ss_hot and 11 % at tt
and ff_hot. The Z copy also copies the current in those capacitors, so smaller ones move the zero
that they put in the Z current. They are back at 1.2 pF, with overshoot under 0.4 % and bandwidth
at least 13 MHz.

Slow tail at ss_cold
--------------------

``step`` at ss_cold settled to 0.1 % in 213 ns against the 200 ns row (extracted ``ddcc_in``; 210 ns
on the schematic). OUT was 1.36 mV off its final value 100 ns after the step and 0.48 mV at 200
ns. A first round of trials (a 10 pF ideal capacitor from each well to its shifter node, the VR1
follower without its damping resistor, the output units back at 8/1 um) left it between 194 and
216 ns, and an ideal VR1 gave 210 ns. We then saved every node of the same run (``step``, ss_cold,
nominal, extracted ``ddcc_in``, a scratch copy of its deck) and fitted each node's deviation from
its final value at 100, 200 and 300 ns after the step. The wells carried the tail. W1 and W2 follow
their shifter nodes, which move 24 mV with the input, only through the 60 kOhm lift resistor and
the well's own capacitance, so they lagged by 15 mV at 100 ns with a 150 ns time constant. W3 and
WX, whose nodes hardly move, were kicked by 11 and 7 mV through the junctions of the devices in them
and came back in 90 to 100 ns. Through the body effect of the followers and pair units, X and OUT
kept a tail of the same time constant. The 10 pF trial had not shown this, because it cut the
wells' lag only by slowing their recovery.

Each well is now held through 30 kOhm, with two lift units instead of one, so the lift voltage is
unchanged. One of the two unit currents is taken back out of the shifter node by a matched NMOS
sink, so the node carries the same current as before. We first tried 15 kOhm with four units.
With one wide copy in place of four units the lift came out 50 mV low at ff_hot (0.376 against
0.428 V, an operating point of the ``ac`` deck), because narrow and wide devices have different
thresholds, and the pair cascodes kept only 15.7 mV, so every copy is now a repeated unit. Four
units settled in 133.7 ns at ss_cold but raised ``pair_match`` at ff_hot from 1.28 to 1.56 %, two
units give 166.2 ns and 1.38 %. With two units ``stack_saturation`` is 22.9 mV and the gain 17.90
dB at ff_hot (``step``, ``ddcc_gm``, ``op_ddcc`` and ``ac`` at ss_cold and ff_hot, nominal,
extracted ``ddcc_in``). A well now takes twice the current (about 27 uA at tt instead of 13 uA)
drawn out of it before a follower's source junction turns on.

A bias diode was dropped in the split
-------------------------------------

When ``ddcc_in`` was split into the drawn core and ``ddcc_fold``, the diode that sets the summing
mirror's cascode gate (XPC) was left out, which left vbc with no bias. The diode is back in
``ddcc_fold``.

An ngspice comparison in a let was a redirect
---------------------------------------------

A comparison written with ``>`` in a ``let`` of the ``step`` bench did not compare, because ``>``
in an ngspice control line is output redirection. Comparisons in control blocks use ``gt`` and
``lt``.

Drawing the core
----------------

The Magic script met these, each found by ``make layout`` or ``signoff run signoff/ddcc_in.toml``:

- The kit's ``guard_ring`` helper paints boundary and substrate layers that then overlap the rest
  of the cell. The ring is drawn from plain diffusion and contacts instead.
- Contacts in the corners of the guard ring broke spacing rules, so the ring carries contacts on
  its left and right sides only.
- Gate pads that were connected at one end only fell under the first-metal minimum area. The gate
  bars are now strapped at both ends.
- First metal at the resistor array broke the spacing rule against its ring, and the two were
  moved apart.
- Each unit and its cascode were first two generated cells 0.5 um apart with our own n-well over
  the gap, and Magic reported 16 nwell.2a errors along the gap. The cascode's well now abuts the
  unit's and a short local-interconnect strap joins the two tap rings.
- Magic exits 0 when its script fails, so the Makefile deletes the GDS first and then checks that
  a new one was written.

The headroom bench could not probe the drawn core
-------------------------------------------------

Once ``ddcc_in`` had its layout, every run of ``op_ddcc`` in ``signoff run`` stopped with "no such
device" (extracted ``ddcc_in``), because the extracted core's devices are renumbered and its inner
nets get names of their own. The bench now instantiates the core and ``ddcc_fold`` itself, copies
the core's port voltages with ideal sources and drives schematic replicas of each follower and
pair stack with them. The replicas load nothing and sit at the operating point that the drawn core
gives its ports. On the schematic they read 23.1 mV of least margin at ff_hot with vcm = 0, where
the schematic's own devices read 23.3 mV.

Crossings of the ranges
-----------------------

Each block's shortest bench ran once at four crossings of supply, temperature and the passives
against the transistors (a scratch configuration that adds the four corners, nominal, schematic,
outside CI):

- X1: ff, 1.62 V, 125 C, res and cap low
- X2: ss, 1.98 V, -40 C, res and cap high
- X3: ss, 1.62 V, -40 C, res and cap low
- X4: ff, 1.98 V, 125 C, res and cap high

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 12 12 12 12

   * - Bench
     - Figure
     - Limit
     - X1
     - X2
     - X3
     - X4
   * - vr1
     - vr1_step_mv
     - <= 10
     - 1.21
     - 0.77
     - 1.01
     - 1.20
   * - op_ddcc
     - shifter_vsd_min_mv
     - >= 150
     - 600.0
     - 450.7
     - 235.8
     - 805.1
   * - op_ddcc
     - fold_vds_min_mv
     - >= 100
     - 123.0
     - 150.7
     - 104.7
     - 171.2
   * - op_ddcc
     - sat_min_mv
     - >= 20
     - **7.1**
     - 57.5
     - 42.3
     - **-4.2**
   * - op_ddcc
     - x_sat_min_mv
     - >= 20
     - 41.0
     - 110.7
     - 118.3
     - 96.9
   * - ddcc_gm
     - follow_err_pct
     - <= 0.3
     - **1.62**
     - 0.049
     - 0.25
     - **1.74**
   * - loop_ddcc
     - pm_deg
     - >= 45
     - 61.6
     - 56.4
     - 60.3
     - 60.0
   * - zcopy
     - zcopy_z08_err_pct
     - <= 0.3
     - 0.288
     - 0.103
     - 0.218
     - 0.117
   * - op_buf
     - tail_vds_mv
     - >= 150
     - 339.3
     - 199.4
     - 194.4
     - 344.3
   * - loop_buf
     - pm_deg
     - >= 45
     - 50.3
     - 69.2
     - 51.4
     - 67.8
   * - dac_blk
     - dnl_lsb
     - <= 0.5
     - 0.045
     - 0.056
     - 0.264
     - 0.022
   * - comp
     - comp_sign_errors
     - <= 0
     - 0
     - **2**
     - 0
     - 0
   * - ac
     - gain_db
     - 17.7 to 18.3
     - 17.875
     - 18.044
     - 18.017
     - 17.874
   * - ac
     - bw_mhz
     - >= 10
     - 21.0
     - 26.2
     - 20.9
     - 19.7
   * - thd
     - thd_dbc
     - <= -55
     - -60.9
     - -73.2
     - -57.5
     - -63.1
   * - step
     - step_overshoot_pct
     - <= 10
     - 9.68
     - 6.82
     - 0.46
     - 9.27
   * - step
     - step_settle_ns
     - <= 200
     - 120.3
     - 171.9
     - 160.4
     - 120.9
   * - startup
     - settle_us
     - <= 5
     - 0.226
     - 0.377
     - 0.378
     - 0.317
   * - calibration
     - offset_mv
     - <= 1.5
     - 0.222
     - 0.0094
     - not run
     - not run

These ran on the netlist before the X compensation went back to 1.2 pF, so the ``step``
overshoot and settling columns belong to the smaller capacitors. The misses are in bold. At X4 the
fold level, which a resistor sets, rises with the high resistor corner to 172 to 196 mV, and the
pair A cascodes at vcm = 0 go into triode (VDS 73.5 mV against VDSAT 77.3 mV). At X1 the same
devices keep 7 to 17 mV. At X2 the comparator decided the wrong way at 0.1 mV of overdrive. The
cause was the bench's time step and not the comparator (next note), and the nominal calibration at
X2 ends with a residual of 0.013 LSB. The other two stay in ``signoff/pending``.

The comparator lost small overdrives at high supply
---------------------------------------------------

``comp`` at X2 (ss, 1.98 V, -40 C, res and cap high, nominal, schematic) decided both 0.1 mV
overdrives the wrong way. The same bench at ss_cold with the supply at 1.98 V and the temperature
at 125 C did the same, and tt at 1.98 V and 125 C got the 1 mV and 0.5 mV overdrives wrong while
it decided 0.1 mV right (``signoff sim`` with ``--at`` on ss_cold and tt, nominal, schematic). A
comparator that is wrong at 1 mV and right at 0.1 mV pointed at the simulation.

We saved every time point of the X2 run. The solver crossed the latch's regeneration in steps of
430 to 500 ps, close to the bench's largest step of 0.5 ns. In the -0.1 mV cycle XN sat 43 mV
below XP 2 ns after the clock edge, which is the right way, and one step of 448 ps later XP was
0.98 V below XN. With reltol = 1e-4 the same run takes steps of 30 to 180 ps there and the
difference keeps growing the right way. DP and DN still fall to 0.13 and 0.14 V about 2 ns after the edge (the same run at
reltol = 1e-5), so the input pair does end in triode, but the latch already holds the decision.

The ``comp`` bench now sets reltol = 1e-4, as ``thd`` does, and the comparator is unchanged. The
bench then makes no wrong decision at X2, X3, X4, the four corners and tt, ss and ff at 1.62 and
1.98 V and -40 and 125 C (nominal, schematic). At X2 the decision delay is 2.16 ns instead of the
1.75 ns that the coarse steps gave, and the worst delay over those runs is 2.61 ns for 1 mV and
3.33 ns for 0.1 mV, both at X3. Kickback hardly moved (0.10 to 0.22 mV peak). A scratch copy of the
deck with the small overdrives at 5 uV also decides every cycle right at tt and at those twelve
extremes.

We first tried smaller tail switches (1/1, 1/0.5 and 2/0.5 um) at the default tolerance. They only
moved the wrong decisions to other corners and overdrives (2/0.5 failed 0.1 mV at ss, 1.98 V,
125 C, and 1/1 failed 20 uV at ff, 1.98 V, 125 C, scratch copies of the deck, nominal, schematic).
The whole-circuit benches still run at the default tolerance, where a decision with OUT within
about 1 mV of VREF may come out either way.

The model's parameters draw the calibration's mismatch
------------------------------------------------------

A seed gives the same mismatch only on the same netlist, because ngspice draws it in instance order.
The model bench therefore runs the whole kernelbridge netlist for every seed-dependent parameter,
with only the logic changed: a d_cosim library that steps through fixed codes for the offset, the
trim steps and the CAL step, and fixed logic levels for the comparator's threshold. We checked the
draw on the pre-trim offset and on the code. In one ``signoff run`` (extracted ``ddcc_in``), the
parameter deck's pre-trim offset equals ``offset_dc``'s to the printed digits, and the transistors'
code in the model bench equals the ``calibration`` bench's, at every corner and seed of the
``model_agreement`` row:

.. list-table::
   :header-rows: 1

   * - corner, seed
     - pre-trim offset, ``offset_dc`` (mV)
     - pre-trim offset, parameter deck (mV)
     - code, ``calibration``
     - code, transistors in ``model``
     - code, model
   * - tt, 1 / 2 / 3
     - 0.83442 / 4.71309 / 8.43403
     - 0.8344 / 4.7131 / 8.4340
     - 33 / 25 / 44
     - 33 / 25 / 44
     - 33 / 25 / 44
   * - ss_cold, 1 / 2 / 3
     - 0.258441 / 5.68867 / 8.37355
     - 0.2584 / 5.6887 / 8.3735
     - 32 / 24 / 44
     - 32 / 24 / 44
     - 32 / 24 / 44
   * - ss_hot, 1 / 2 / 3
     - 1.08896 / 4.67264 / 7.86878
     - 1.0890 / 4.6726 / 7.8688
     - 33 / 25 / 43
     - 33 / 25 / 43
     - 33 / 25 / 43
   * - ff_hot, 1 / 2 / 3
     - 3.24438 / 1.0696 / 9.96841
     - 3.2444 / 1.0696 / 9.9684
     - 36 / 30 / 46
     - 36 / 30 / 46
     - 36 / 30 / 46

The OUT level at rest of the comparator deck agrees with the parameter deck's to 0.1 uV. In an
earlier run on the 60 kOhm wells (tt, seeds 1 to 3) the model's residuals were within 2 uV of the
transistors'.

A reset of the transient does not restart a d_cosim library
-----------------------------------------------------------

The first comparator deck bisected the input with ``alterparam`` and ``reset`` and kept the code
sequence library as its logic. Every trial after the first read OUT near code 0, because the
library keeps its state across a reset and sends only the outputs that change, so after the reset
the other digital nodes started at 0. The comparator deck now replaces the logic with fixed
pull-up and pull-down levels, which a reset sets again, and the sequence runs once, in its own
deck, from the start of the transient. The same deck first lost its bisection bounds, because vectors made by
``let`` stay in the plot of the transient before, and each ``tran`` opens a new one. The bounds now
travel in control variables (``set``).

The gain over seeds sits close to its upper limit at ss_cold
------------------------------------------------------------

Not a failure yet, but a margin that the fixed seeds hide. The ``gain_mismatch`` row holds each of
16 seeds at each corner between 17.7 and 18.3 dB, and at ss_cold seed 4 gave 18.299 dB with vcm = 0
(``cmrr``, extracted ``ddcc_in``). The gain there has a mean of 18.09 dB and a sigma of 0.107 dB over
the 16 seeds, against 17.93 dB and 0.083 dB at ff_hot, so a few percent of parts would land above
18.3 dB at ss_cold. The draw is not the one of earlier runs, because the lift units added to
``ddcc_fold`` changed the instance order. The spread itself is no wider than the 0.125 dB that the
Z copy note gives. Centring the gain over temperature is the fix to weigh.

The trimmed offset drifted with the fold nodes
----------------------------------------------

A part is trimmed once and then heats or cools with its code held. The ``offset_hold`` bench finds
the nearest code at the corner's own temperature with the trim inputs on fixed levels and reads the
offset at the far end of -40 to 125 C. On the first run (seeds 1 to 16, extracted ``ddcc_in``) it
gave up to 1.86 mV at tt, 2.21 mV at ss_cold, 1.90 mV at ss_hot and 4.06 mV at ff_hot, where 12 of
16 seeds left 1.5 mV. The nominal netlist at tt already moved from -0.116 mV at -40 C to +1.020 mV
at 125 C, so about 6.9 uV/C of it was systematic.

Zero-volt probes on the X driver, the Z copy, R1 and R2 in a scratch copy of the bench's deck (tt,
nominal, code 32, extracted ``ddcc_in``) put all of the systematic part in the conveyor's own X-loop
offset. V(X) - V(VR1) with equal inputs went from +0.20 mV at -40 C to -0.92 mV at 125 C. The trim
DAC at code 32, the Z copy against the X current and the buffer's offset moved OUT by less than
0.5 mV together, under 0.06 mV at the input.

The currents into OUTN and OUTP balance the pairs against the fold sinks and the summing mirror. The
fold cascodes of Q2 and QX drain into the mirror's input, which sits at 0.63 V cold and 0.91 V hot,
while those of Q1 and Q3 drain into OUTN at 0.49 to 0.56 V. Through the DIBL of the L = 0.5 cascodes
Q2 and QX sat 0.6 mV above Q1 and Q3 at -40 C and 3.6 mV above at 125 C (4.9 mV at ff_hot). The
16/2 fold sinks run at 0.14 to 0.16 V of VDS, the edge of saturation once hot, so that difference
became a current. The sinks' imbalance went from -24 to -205 nA over the range, 92 % of the change,
and the mirror carried the other 8 %. Against the pairs' 176 uS this is the -1.12 mV.

Longer cascodes (all at L = 1, at 40/1, or at 20/2) only halved it, because Q still moved 2.2 mV at
125 C (0.67 to 0.72 mV over the range at tt). The fix that holds is to size the OUTN-side cascodes
XPG1 and XPG3 12.5 % wider than XPG2 and XPGx, which levels the fold nodes when hot. The nominal drift
over the range is now -0.073 mV at tt, +0.064 mV at ff_hot and +0.024 mV at ss_cold (scratch copy of
the bench, code 32), all under 0.6 uV/C.

The part that follows the seed was split by shifting each group's gates by 1 mV in the same scratch
deck and scaling by the kit's Avt. At tt the shifter loads XFI carry 0.54 mV of drift sigma over the
range, the shifter sinks XFK 0.37, the summing mirror 0.32, the shunts XFS 0.27 and the pair fold
sinks 0.26 mV, 0.84 mV in all (5.1 uV/C, against 4.7 uV/C measured over the 16 seeds). At ff_hot
XFI's share doubles to 1.04 mV, because XFI loses VSD when hot and its current falls from 5.25 to
4.35 uA.

Three attempts at the seed part are recorded, each with the systematic fix in place
(``offset_hold``, seeds 1 to 16, extracted ``ddcc_in``):

1. Shunts XFS at 20/1, whose higher VSG leaves XFI its VSD when hot, with XFI at 8/4: ff_hot 0.12
   to 1.53 mV with one seed over, ss_hot one seed over at 2.07 mV. The shunts' slower loops took
   the ``step`` overshoot to 9.4 % at ss_hot and ff_hot (next note), so they were backed out.
2. The same with the shifter sinks XFK at 32/4 and the fold cascodes at L = 1: ff_hot 0.04 to 1.39
   mV, met, but the cascodes raised the X-loop gain from 59 to 73 dB, ``ddcc_stability`` fell to
   40 degrees and the step overshot 26 to 41 %, and at ss_cold ``shifter_headroom`` fell to 119 mV
   and ``stack_saturation`` to -76 mV.
3. Shunts back at 20/0.5 and XFI at 8/4: ff_hot 0.14 to 2.04 mV, 6 of 16 over.

As built (shunts at 20/0.5, XFI at 4/2) the row gives 0.86 mV at worst at tt, 1.84 mV at ss_cold
(one seed over), 1.81 mV at ss_hot (one seed over) and 2.24 mV at ff_hot (five seeds over), with a
drift sigma near 5 uV/C. The budget of about 6 uV/C on the worst seed needs roughly half that
sigma. The remaining seed part is spread over five current setters that all sit in the shifter
loops, and doubling the area of one of them moves the sigma by a tenth at most, so the fix left is
more area in all five together, which the shifter loops' speed and the headroom at ss_cold must
then be shown to survive. ``offset_hold`` stays in ``signoff/pending`` with this figure.

The shifter shunts at L = 1 slowed the step
-------------------------------------------

With the shunts XFS at 20/1 (first attempt above), ``step`` overshot 9.4 % at ss_hot and 9.3 % at
ff_hot and 8.2 % at tt, against 2.5 % before (nominal, extracted ``ddcc_in``, with the gain
resistors already on 5.73 um units). Each shunt closes its shifter loop, and at L = 1 its gate
and gm slow that loop. With the shunts back at 20/0.5 the same bench gives 4.1 % at ss_hot and 1.8 %
at ff_hot.

The class-AB replica stack did not fit under 1.62 V
---------------------------------------------------

The output units of ``ddcc_out`` idled at 8.8 uA at tt and 2.3 uA at ss_cold, which left THD at
-56.9 dBc there (``thd``, ss_cold, nominal, extracted ``ddcc_in``). An operating point of the
``op_ddcc`` deck at ss_cold (vcm = 0) showed why. The P-side replica XOPR and XAPR took 1.607 V
of the 1.62 V supply, so vbp sat at 13 mV and the unit sinks XSP carried 1.42 uA each instead of
about 4.9 uA. XAP and XAPR had their wells on VDD, and the body effect put their \|Vt\| at 0.80 V
against 0.69 V for the output pfets. The floating pfets then carried only 2.8 uA each, the floating
nfets took the rest of the 47.5 uA fold current (21 uA each against 9 uA in their replica), and
the N-side output units were left 64 mV below their replica's VGS.

XAP1 and XAP2 now share a well on OUTP and XAPR has its own well on its source. The idle at ss_cold
rose to 3.8 uA a unit (8.9, 8.5 and 12.9 uA at tt, ss_hot and ff_hot), and THD at ss_cold to
-65.1 dBc. Wider floating devices, L = 1 floats and larger replicas all raised the idle further at
ss_cold but cost 1 to 3 dB of THD at ff_hot, where the Z copy's second harmonic sets THD.

The trim reference lost its margin to the replica string's capacitance
----------------------------------------------------------------------

The gain resistors moved to 5.73 um units for their match (R2/R1 sigma from 0.76 % to 0.11 % over
16 seeds). The trim DAC's replica of R1, which sets the trim's unit current, first moved with them,
and its 37 units put about 1.6 pF along the string. A scratch copy of the ``dac`` deck with the
reference OTA's loop broken at XMA1's gate gave 35 degrees at tt and ss_cold and 37 at ff_hot,
against 48 to 65 before. The replica string is now made of 1.41 um units of the same resistance,
which track the 5.73 um unit within 0.36 % from -40 to 125 C (an operating point of both units,
nominal), and 1.7 pF of MIM on the OTA's output moves its dominant pole down. The broken loop then
gives 61 degrees at ss_cold (a scratch copy with the units 16.13 um long instead of 16.17), and the new ``dac_ref`` bench, which reads the closed-loop
peaking from VREF to the top of the string, gives 0.18 dB at worst against 4.9 dB for the string of
5.73 um units without the capacitor.

A temperature sweep in DC solved every point from scratch
---------------------------------------------------------

The first ``offset_hold`` deck swept ``dc temp -40 125 1`` at the held code and took 9 minutes at
tt. Every point of the sweep fell back to gmin stepping, as the first operating point of this
netlist does, even with 1 C steps and 1,000 iterations allowed. The bench now sets the code with
``alter`` on one source whose level B-sources decode into the six trim bits, and reads three
operating points with ``option temp``, which takes 40 s. Its first form also divided by zero at
ss_cold, where the corner's own temperature is the cold end, because ngspice evaluates a ``let``
inside an untaken branch too; each division now sits only in the branch that uses it.

make demo, make plots and make datasheet failed on a fresh clone
----------------------------------------------------------------

``make demo`` ran the ``function`` bench, which needs the drawn core, without drawing it, and
``make plots`` and ``make datasheet`` read a sign-off run that a fresh clone does not have. ``demo``
now draws the core first, and ``plots`` and ``datasheet`` make the sign-off run when it is missing.

The gain spread over seeds at ss_cold
-------------------------------------

The ``gain_3sigma`` row holds the mean and three sigma of the CMRR run's gain (16 seeds) to the
specification's 17.7 to 18.3 dB. Before this work ss_cold gave a mean of 18.092 dB and a sigma of
0.107 dB (18.414 dB), and ff_hot 17.928 dB and 0.083 dB (17.679 dB). Per-seed figures of different
benches cannot be compared, because a seed draws other devices on another netlist (the Z copy's
error inside the CMRR run and ``zcopy``'s at the same seed correlate at r = 0.14). So a scratch copy
of each CMRR run, at the same seed with 0 V probes in R1 and R2, split each gain exactly into the
follow ratio, R2/R1, the Z copy I_R2/I_R1 and the buffer, and each term's covariance with the gain
gave its share. At ss_cold R2/R1 carried 27 %, the Z copy 50 % and the follow ratio 23 %. At ff_hot
the follow ratio carried 53 % and R2/R1 41 %.

Three attempts are recorded (``cmrr``, seeds 1 to 16, vcm = 0, extracted ``ddcc_in``):

1. R1, R2 on 5.73 um res_high_po units of the same 4 kOhm, which the kit's generator draws. R2/R1
   sigma fell from 0.76 to 0.11 %, and the gain gave 18.074 dB and 0.097 dB at ss_cold (18.365 dB)
   and 17.910 and 0.070 dB at ff_hot (17.701 dB).
2. The class-AB idle held at ss_cold (The class-AB replica stack did not fit under 1.62 V). With
   both changes and the fold changes of the drift note, ss_cold gives 18.074 and 0.082 dB (18.321
   dB) and 18.307 dB at vcm = 0.4, ff_hot 17.909 and 0.068 dB (17.705 dB). The Z copy now carries
   about 65 % of the ss_cold variance.
3. More output units in ``ddcc_out``, on the netlist before the fold changes. Ten 16/2 units a side
   gave 18.262 dB at ss_cold but ``z_copy`` 0.319 % at ss_hot and THD -59.2 dBc at ff_hot, and no
   width of the cascodes brought ``z_copy`` under 0.3 %. Eight units a side gave 18.285 dB, with
   ``z_copy`` 0.288 % at ss_hot and THD -59.7 dBc at ff_hot against the ``thd_margin`` row's -60,
   so it was not kept. The fold changes since then left ff_hot at -62.6 dBc, so eight units is the
   first candidate to run again on the whole row set.

The means also sit apart: ss_cold's nominal gain is 18.034 dB and ff_hot's 17.901 dB, where the
follow ratio at vcm = 0 loses 0.12 dB with the pair units at the edge of saturation (the
``pair_match`` row) and the buffer's finite loop gain 0.04 dB. ``gain_3sigma`` stays in
``signoff/pending`` at ss_cold.

A second DC state at low supply
-------------------------------

The amplifier had a second, latched operating point below about 1.5 V. Once VR1 sat high, Y3
followed it out of pair B's range, the X loop lost its sense and the class-AB stage drove X up,
pushing current through R1 into VR1. VR1's shunt XM2 could not sink it, because XM3 lifts its gate
at most to VDD less one VGS. A DC sweep of the supply with the ``ac`` deck's settings and IBIAS
from an NMOS mirror (scratch copy of ``supply_sweep`` with 20 mV steps run outside ngspice's
HSPICE mode, ss_cold, nominal, extracted ``ddcc_in``) left OUT near 40 mV up to 1.44 V on the way
up and back at VREF only by 1.52 V. The same state is why many operating points of the whole
amplifier fell back to ngspice's transient operating point.

A fixed clamp on VR1 cannot serve, because pair B's room tracks VDD. ``bias`` now carries a
replica of pair B's Y3 shifter: a follower like XF3, with its well on VDD and four 7 kOhm units in
its source, fed 10 uA from VDD and compared against 5 uA. While VR1 sits in pair B's range the
replica takes its whole 10 uA and holds the comparator node ``kc`` at VSS. Once VR1 climbs to
within about 1.06 V of VDD at ss_cold (0.88 V at tt) the replica's source starves, ``kc`` rises,
and XMQ, whose gate can reach VDD, pulls VR1 down with over a milliampere. The trip point sits 150
mV above VR1 at 1.62 V and ss_cold, and far above it at the other corners (a DC sweep of VR1 on
``bias`` alone at 1.45, 1.5 and 1.62 V, scratch deck, nominal, schematic). In use the comparator sits idle and XMQ is off.

With the clamp the ``supply_sweep`` bench gives the same OUT on the rising and falling branches at
every corner, and OUT stays within 50 mV of its value at the corner's VDD down to 1.34 V at
ss_cold. A 20 us ramp of the supply up to 1.98 V and back to 1.2 V (a transient copy of the bench,
ss_cold, nominal, extracted ``ddcc_in``) releases at 1.350 V and leaves at 1.340 V.

A DC sweep of the supply needed gmin stepping at nearly every point
--------------------------------------------------------------------

``signoff`` runs ngspice with ``ngbehavior=hsa``, which the kit's models need. In that mode a
``dc`` sweep of the whole amplifier fell to gmin stepping at 61 of its 70 points and took 5 to 6
minutes a corner, against 17 s and one gmin stepping for the same deck outside that mode, with
the same result (ss_cold, nominal). An ngspice source of the same series solves every point of a
sweep as a fresh operating point in HSPICE mode, from the devices' initial junction voltages,
which fits what we saw. The ``supply_sweep`` grid is therefore 60 mV from 1.2 to 1.62 V, where a
second state would show, and coarse elsewhere (22 points, about 80 s), and its figure is the supply
where OUT leaves the band, interpolated between two points. Because the points may be solved
afresh, the falling branch is not proof that the state is followed. The transient ramp in the note
above is the cross-check that follows it.

The bias pin sat below VSS at ss_cold
-------------------------------------

The host sinks the 10 uA bias with an NMOS mirror, which needs its drain well above VSS. The input
of ``bias`` was a regular-Vt diode with a 30 kOhm string below it for the cascodes, so IBIAS sat
at -19 mV at ss_cold and 0.29 V at tt, and the benches' ideal current source hid it by pulling the
pin below VSS. The input diode, its cascodes and every mirror unit on ``pb`` are now
pfet_01v8_lvt, which leaves IBIAS at 0.43 V at ss_cold and 0.80 V at tt with 10 uA through a kit
NMOS mirror (``op_amp``, nominal). The benches that judge the operating point, the supply sweep and
start-up now feed IBIAS through that mirror (``benches/host_sink.inc``).

The trim DAC's cascode bias collapsed at ss_cold
------------------------------------------------

The DAC's cascode gate ``vcp`` came from a long regular-Vt diode, which takes about 1.48 V at
ss_cold, so ``vcp`` sat at 0.14 V and its sink XMC was 17 mV into triode (scratch operating point
of ``trim_dac``, Z at 0.8 V, all bits on). Regular-Vt cascodes at 1.2 V of VSG left no room for a
sink under them at 1.62 V. The cascodes, their replica XCR, the sink's cascode XCK and the bias
diode XMCP are now pfet_01v8_lvt, and XMCP runs at the cascodes' current density below about
110 kOhm of res_high_po, so every cascode's source sits 0.27 to 0.32 V below VDD over the corners
(scratch operating point of ``trim_dac``, Z at 0.8 V, all bits on, nominal, schematic). The sink
cascode diode XNCD is four times wider to lower ``nc``, which gives XCK its VSD at ss_cold. The
least VDS less VDSAT over XMC, XMCP, the cascodes and their units was 28 to 45 mV at ss_cold on
the candidates (0.35 um resistor of 100 to 115 um), and 110 um balances the units at ff_hot
against XCK at ss_cold. ``op_amp`` now gives 40 mV at ss_cold and 37 mV at ff_hot at worst, with
``vcp`` at 0.59 V at ss_cold.

An operating point fell back to a transient at the held code
------------------------------------------------------------

With the second state gone, the last bench that fell back to ngspice's transient operating point
was ``offset_hold``, in 26 of the 49 runs that had finished, at the trial with code 32. Its trim
bits came from B-sources that decoded one code voltage with ``floor()``. With the bits on six
plain sources set by ``alter``, the same operating point converges by gmin stepping in 5.6 s
against 18.5 s, and OUT moves by 4.6 mV (ss_cold, seed 1, scratch operating point), so the
fallback had also left the node unsettled. Every ``op`` in ngspice starts from the devices'
initial junction voltages, so a later operating point of the bench cannot start from the one
before. The bench now takes about 26 s a run in the sign-off run, against up to 165 s before.

In the first form of the new search, a ``$&`` inside an ``if`` nested in the loop failed with "no
such variable" for a vector that the same pass of the loop had just set, so the search now keeps
every ``$&`` at the loop's own level.

The gain spread moved with the mismatch draw, not with the bias
----------------------------------------------------------------

After the bias and clamp changes ``gain_3sigma`` at tt, vcm = 0, gave 17.727 to 18.342 dB on
seeds 1 to 16 (sigma 0.102 dB), against 17.82 to 18.24 dB before. Any change to the instances of
``bias`` moves the draw of every device after it, so the seeds are no longer the same parts. Five
variants of ``bias`` on seeds 1 to 16 at tt gave sigmas of 0.059 dB (lvt units, no clamp), 0.069
dB (the old bias), 0.072 dB (clamp, regular-Vt units) and 0.102 dB (both), and on a second draw
of 16 seeds (``--seed 2``) the last two gave 0.092 and 0.094 dB (``cmrr``, schematic, scratch
copies). The lvt units and the clamp do not widen the spread. The row's three-sigma estimate moves
by about 0.1 dB from one draw to the next, as the review found (case 32), and ``gain_3sigma``
stays in ``signoff/pending``.

Two fault patches applied only with fuzz
----------------------------------------

``dac_bit1_one_unit`` and ``bias_input_regular_vt`` were written against the trim DAC and bias
before their cascodes and comments changed, and ``git apply --check`` refused both. The sign-off
tool applies patches with ``patch``, whose default fuzz let them through, so the faults were still
caught (``dac_dnl`` 1.04 LSB, ``ibias_pin`` 107 mV at ss_cold) but against context that no longer
existed. Both patches are now made again from the current files and apply exactly.

Sixteen fixed seeds hid the tail of the held offset
---------------------------------------------------

``offset_hold`` judges each of seeds 1 to 16 against 1.5 mV, and another draw of 16 seeds at
ff_hot put six parts over it (up to 3.0 mV) where the fixed seeds put four or five. The bench now
also prints the signed offset at the end of the range that it judges (``offset_far_mv``), and the
``offset_hold_3sigma`` row holds the mean plus and minus three sigma of that figure inside 1.5 mV.
Before the changes below it gave -3.81 to +2.78 mV at ff_hot (sigma 1.10 mV, drift sigma 6.9 uV/C;
``offset_hold``, ff_hot, seeds 1 to 16, extracted ``ddcc_in``). The three-sigma range needs a drift
sigma near 0.46 mV over the 165 C, about 2.7 times less.

The trimmed offset drifted with the shifter loads
-------------------------------------------------

Every current setter of a shifter loop turns its Vt error into an error dI in the follower current,
and the loop turns that into an offset of dI (R_F + 1/gm_F). The trim removes it at one
temperature, and what is left over the range follows the setter's gm, R_F and gm_F, which all move
with temperature. We split the seed part with a scratch copy of the ``offset_hold`` deck (nominal
models, code 32 held, the offset at 125 C less that at -40 C). The gate of one device at a time was
shifted by 1 mV (a resistor was made 0.1 % longer), and the change of that drift was scaled by the
kit's mismatch: Avt of 3.36 mV um for nfet_01v8, 5.86 for pfet_01v8 and 10.9 for pfet_01v8_lvt,
and 2.06 % um for res_high_po. At ff_hot the loads XFI carried 1.04 mV, because they lost their VSD
when hot. Each option was then tried on its own netlist (drift sigma over the range at ff_hot,
headroom from ``op_ddcc`` at ss_cold, the loop from ``loop_shifter`` at both ends of -40 to 125 C):

.. list-table::
   :header-rows: 1

   * - option
     - drift sigma
     - headroom at ss_cold
     - shifter loop
   * - regular-Vt shunts XFS (20/0.5) and loads degenerated by 80 kOhm on a diode line of their own
     - XFI 1.04 to 0.07 mV, XFS 0.27 to 0.01 mV, measured sigma 1.10 to 0.52 mV
     - ``shifter_headroom`` 225 to 220 mV, the loads keep 593 mV over VDSAT (131 mV at ff_hot)
     - loop gain 20 to 51 dB at ff_hot, crossing unchanged
   * - the same with 40 kOhm
     - measured sigma 0.49 mV, nothing over 80 kOhm
     - as above
     - as above
   * - loads at 8/4 on that line
     - XFI 0.12 to 0.06 mV
     - none (same VDSAT)
     - with the 32/4 sinks, ``step`` 16.5 % at ff_hot
   * - sinks XFK at 32/4 on the 16/2 IB diode
     - 0.31 to 0.21 mV, but the mirror's share rose to 0.41 mV
     - the copy ratio moved with the corner (follower 13.0 uA, ``stack_saturation`` -8.8 mV)
     - not run
   * - sinks XFK at 32/4 on a 32/4 diode line of their own
     - XFK 0.31 to 0.16 mV
     - unchanged (sinks 76 mV over VDSAT)
     - loop gain 60 to 66 dB, ``step`` 16.5 % at ff_hot
   * - sinks XFK at 16/4 on a 16/4 line (same drain capacitance)
     - not reached
     - sinks 57 mV over VDSAT at ss_cold, but -4 mV at ff_hot (triode)
     - ``step`` 9.5 % at ff_hot, ``stack_saturation`` -4.0 mV
   * - pair fold sinks XPK at 32/4 on the sinks' line
     - XPK 0.24 to 0.12 mV
     - ``stack_saturation`` 25.9 mV at ff_hot
     - ``step`` 17.2 % at ff_hot
   * - summing mirror XML/XMR at 480/2
     - 0.26 to 0.14 mV (estimate)
     - none
     - about 8 pF on the sum node, a mirror pole near 10 MHz, so not built
   * - degenerated XFK (14 kOhm, 70 mV)
     - about half of its share
     - XFK has 27 to 30 mV over VDSAT at ff_hot and the fold node cannot rise
     - not built

The new ``loop_shifter`` bench breaks the Y3 loop between the shifter cascode and the fold cascode
(at N3) and found only 37 to 44 degrees as built, against the 70 degrees that an older break inside
the fold had given. A larger XCD raises the margin but slows the loop (0.29 pF gave 17.0 % ``step``
overshoot at ss_hot and 18.6 % at ff_hot). A resistor in series with the 0.1 pF capacitor moves its
zero under the crossing instead: 10, 20, 30 and 40 kOhm gave a least margin of 39, 45, 50 and 52
degrees at 27 to 64 MHz.

What is built: the shunts XFS at regular Vt, whose VSG is the loads' VSD, so the loads stay in
saturation at ff_hot; the loads XFI at 4/2 with 80 kOhm in their sources, copying the line XND,
XPD, XRD, so a load's Vt error becomes a current error set by a resistor of the kind that sets
R_F; and 40 kOhm (XRZ) in series with each XCD. ``shifter_current_match`` (``op_ddcc``) holds the
four follower currents within 1 % of their mean (0.02 to 0.13 % as built), and
``shifter_stability`` holds the least margin of the four loops, each broken in turn, at both ends
of the range and both common modes (46.1 degrees at worst, the Y2 loop at ss_cold, -40 C). The Y1
and Y2 loops sit 4 to 6 degrees below the Y3 loop, which the first form of the bench broke alone.

Three attempts at the rest of the seed part are recorded in ``doc/records/offset_hold``
(``offset_hold``, seeds 1 to 16 and ``--seed 2``, extracted ``ddcc_in``):

1. Sinks XFK at 32/4 and loads at 8/4, the sinks on a 32/4 line of their own, XPG1 and XPG3 at 23.6
   um. ff_hot met on seeds 1 to 16 (sigma 0.41 mV, -1.23 to +1.23 mV), not on ``--seed 2`` (sigma
   0.60 mV, +1.85 mV), and ``step`` overshot 16.5 % at ff_hot.
2. As 1 with XPK at 32/4 on the same line at 4.5 uA and XPG1, XPG3 at 23 um. Seeds 1 to 16 met at
   every corner (worst -1.45 mV at ss_hot, drift sigma 2.0 to 2.5 uV/C), ``--seed 2`` missed at
   ss_cold, ss_hot and ff_hot (up to +1.81 mV). ``step`` gave 17.2 % at ff_hot and
   ``shifter_stability`` 39 degrees.
3. The built netlist. ff_hot sigma 0.60 mV (-1.91 mV at three sigma) and 0.70 mV on ``--seed 2``
   (+2.44 mV), drift sigma 3.8 to 3.9 uV/C against 6.9 before. The ss corners did not improve
   (ss_cold sigma 0.82 and 0.84 mV on the two draws, 0.66 mV on the old netlist's draw).

The split of attempt 1 at ff_hot gives XPK 0.24 mV, the summing mirror 0.22, XFK 0.16 and the
loads 0.04 mV, 0.37 mV in all, against 0.41 to 0.60 mV measured, so about a third of the variance
lies outside these setters. The larger sinks cost the step response, and whether through the slower
fold node or the higher shifter loop gain was not found. The nominal drift moves with every change
and was levelled each time with XPG1 and XPG3, but one micrometre on them moves the drift over the
range by about -0.68 mV at ff and -0.29 mV at ss, so both cannot be set to zero with it.
``offset_hold`` and ``offset_hold_3sigma`` stay in ``signoff/pending`` with these records.

The gain spread follows the shifter loops' current setters
----------------------------------------------------------

A split of each ``cmrr`` run's gain (0 V probes in series with R1 and R2 in a scratch copy at the
same seed, run with signoff's own start-up file, without which ngspice leaves HSPICE mode and every
seed gives another gain) separates the follow ratio (V(X) - V(VR1)) / V(INP - INN), R2/R1, the Z
copy and the buffer. With five output units a side the Z copy carried 46 % of the variance at
ss_cold and the follow ratio the rest, and R2/R1 (0.009 dB sigma) and the buffer (0.001 dB) carried
almost nothing. Eight output units a side (16/2 each, the class-AB replica unchanged at 7/8 of a
unit) halved the Z copy's sigma at ss_cold, from 0.067 to 0.039 dB on seeds 1 to 16 and from 0.075
to 0.035 dB on ``--seed 2``. Units of the same area at 8/4 would have cut the copy's gm mismatch
further, but their VDSAT left ``x_saturation`` at -33 mV at ff_hot and the idle at 2.78 uA at
ss_cold. With eight units the sign-off run gives ``z_copy`` 0.276 % at ss_hot (0.242 % with five),
``thd_margin`` -63.1 dBc at ff_hot and ``supply_current`` 0.94 mA at tt.

The follow ratio then carried 80 to 90 % of the variance. The same 1 mV gate shift on every device
of ``ddcc_in``, ``ddcc_fold`` and ``ddcc_out`` in a scratch copy of the ``cmrr`` deck (nominal, 10
kHz), scaled by the kit's Avt, predicts the gain sigma within the 16 seeds' own error (0.082 dB
against 0.084 dB measured at tt, vcm = 0.4). It shows why. A setter's current error moves the
follower current, and the pair units hung from the same shifter node copy it, so their gm moves.
With the old loads the shares at ff_hot, vcm = 0, were:

.. list-table::
   :header-rows: 1

   * - group
     - gain sigma, old loads
     - gain sigma, degenerated loads
   * - shifter loads XFI
     - 0.054 dB
     - 0.017 dB
   * - shifter sinks XFK
     - 0.034 dB
     - 0.033 dB
   * - followers and pair units of ``ddcc_in``
     - 0.039 dB
     - 0.040 dB
   * - Z copy output units
     - 0.017 dB
     - 0.018 dB
   * - fold cascodes XFG and XPG
     - 0.017 dB
     - 0.017 dB
   * - all devices
     - 0.080 dB
     - 0.062 dB

The degenerated loads therefore serve the gain as well. The sinks XFK are the next share, and the
drift note above shows that they cannot grow within the fold node's room at ff_hot or without
slowing the step. The follow ratio also loses 0.10 dB at ff_hot with vcm = 0 (0.01 dB at vcm = 0.4),
where the pair units sit at the edge of saturation, and no uniform R2/R1 trim centres the corners,
because on the same draw ff_hot needs 0.05 dB more and ss_cold 0.02 dB less.

At ss_cold the same split (vcm = 0, the built netlist) gives 0.077 dB in all, of which the output
units carry 0.058 dB (the lvt P units 0.034 dB a side, the N units 0.023 dB) and the shifter sinks
0.035 dB, because the units idle near weak inversion there. P units of 2.25 times the area at the
same W/L (24/3, replica 21/3) cut that share as estimated, but their gates on OUTP took the
bandwidth to 8.7 MHz at ff_hot. With XCA and XCB cut from 1.2 to 0.6 pF it came back to 12.5 MHz,
with 179 ns of settling at ss_hot, and ``gain_3sigma`` gave 18.324 dB at ss_cold against 18.339
(``cmrr``, seeds 1 to 16, scratch branch), so the change was not kept. The three attempts are
recorded in ``doc/records/gain_3sigma``, and the row stays in ``signoff/pending`` with 17.79 to
18.34 dB at ss_cold (sigma 0.091 dB) and 17.71 to 18.15 dB at ff_hot (``signoff run``).

The same split of the drift at ss_hot (``offset_hold`` deck, code 32 held) names the class-AB output
units as well. They carry 36 % of the 0.71 mV drift sigma, because a mismatch between the X driver
and the Z copy leaves a difference of idle currents in R2, and the idle moves with temperature
(3.9 uA a unit at ss_cold, 12 uA at ff_hot). Eight units a side raise that share by the root of
8/5 against five, so the output stage change trades some drift for the gain.

The first shifter fault starved its loop
----------------------------------------

The first planted fault for the new loads put XFI3's source on VDD, which shorts its degeneration.
XFI3 then took far more than the Y3 follower's current, X stopped following, and every row of
``op_ddcc`` but one printed no figure, so the fault showed that the loop dies, not that
``shifter_current_match`` sees a wrong setter. Half the resistor's length did the same (32.0 %,
X not following). The planted fault is now the load resistor XRI3 drawn 300 um long instead of 340
um, a smaller slip. ``shifter_current_match`` fails with it at every corner, with 4.3 to 4.8 %
against 1 %. At tt and ss_cold every other row of ``op_ddcc`` still passes, so the row sees the
setter on its own there. At ss_hot and ff_hot X no longer follows the bench's 50 mV step within 10
% and the headroom rows print no figure (``op_ddcc``, every corner, nominal, scratch copy with the
patch applied).

A list index where a loop variable met a bracket
------------------------------------------------

The first four-loop form of ``loop_shifter`` drove each break with ``alter @vinj$loop[acmag]=1``.
ngspice reads ``$loop[acmag]`` as an element of a list variable, so no source got its AC drive,
the voltage ratio divided by zero and the row printed no figure. The bench now writes
``alter vinj{$loop} acmag = 1``, where the braces end the variable's name.

A faults-only run reran each faulted row on one core
----------------------------------------------------

``signoff run signoff/kernelbridge.toml --only faults`` first runs a clean copy of every row that a
fault aims at, on one core, before it applies the patches. With ``thd`` among them this took far
longer than the 33 s that the faults take inside a whole run, where the spec check has already run
those rows, and it was stopped. The shifter fault was checked instead by applying its patch to a
scratch copy of the tree and running ``op_ddcc`` at every corner, and the whole run in CI judged all
seven faults. A patch renamed while a whole run was going also left that run's faults check with an
error for the old name, since the run reads each patch when it reaches it.

The lifted wells trailed their shifter nodes on a supply ramp
-------------------------------------------------------------

``well_tap`` (EN low) found a lifted well up to 0.61 V below its shifter node during a 20 ns
supply ramp at ff_hot, and 0.45 V below during a 1 us ramp at ss_cold. At 125 C a follower's source
junction, the emitter of a vertical PNP, starts to conduct near 0.4 V. The shifter loops lift Sk as
soon as they wake, but the lift units mirror a regular-Vt diode and stay nearly off until VDD
passes its \|Vt\|. Each well also carries several pF of cascode gate-to-body capacitance while the
cascodes are off, and the 30 kOhm tie could not charge it in time. At ss_cold on the 1 us ramp S1
rose 0.72 V in 80 ns with VDD near 1.2 V.

Each well now has two parts in ``ddcc_fold``. An lvt clamp (80/1) runs from Sk to Wk with its
gate and body on Wk. It is off while the well sits above its node and conducts before the junction
does at the hot corners. At l = 0.5 its leak cost the lift 27 mV at ff_hot, and at l = 1 it costs
8 mV. A 2.5 pF MOS capacitor (pfet_01v8 30/10) from Sk to the well through 10 kOhm accumulates once
Sk passes Wk and carries the well at ss_cold. Tied straight to Wk it took up to 5 degrees off the
shifter loops, and through 10 kOhm it damps them instead. A clamp alone left -439 mV at ss_cold,
where the lvt \|Vt\| is highest, and a capacitor alone -459 mV at ff_hot. The core also gained an n+
tap ring in n-well on VDD, 3 um outside its p+ ring, which collects what a junction injects into
the substrate. ``ddcc_in`` therefore has a VDD port, and the cell grew to 193.0 by 136.6 um.

With both parts the least V(W) - V(S) is -374 mV at tt on the 20 ns ramp and -339 mV at ss_cold on
the 1 us ramp, and the shifter loops keep 47.1 degrees at worst (``well_tap`` and ``loop_shifter``,
six corners, nominal, extracted ``ddcc_in``).

The trim DAC's units lost their room at ff with 1.62 V
------------------------------------------------------

At the new corner ff_hot_1v62 ``dac_cascode_saturation`` read 10.4 mV against 20 mV. The bit
units (pfet_01v8 1/4 on ``vbp``) had the least VSD over VDSAT, and their room is the drop across
XRCP less the cascode's VSG over its bias diode. A longer XRCP gives the units that room and takes
it from XCK, whose drain sits on the NMOS cascode diode, at ss_cold. Lengths of 110, 116, 120 and
135 um gave 10.4, 24.1, 33.0 and 66.1 mV at ff_hot_1v62 and 40, 26.2, 16.8 and -17.9 mV at
ss_cold, so XRCP is 116 um, which leaves both corners about 25 mV (``op_amp``, nominal, schematic
``trim_dac``).

The fold level rose with the poly corner
----------------------------------------

The fold level was 5 uA times XRL. It followed the poly corner and IBIAS, while the room above
it (the pair cascodes' VSG with the input at its bottom) and below it (the fold sinks' VDSAT, about
103 mV when hot) follow the MOS corner. At ff with high poly, 1.98 V and 125 C the level rose to
174 mV and left the pair cascodes 1.0 mV over VDSAT (``op_ddcc``, vcm = 0, nominal, extracted
``ddcc_in``).

The level is now the sum of two ratios. A replica of one follower unit and its cascode (lvt, 7
kOhm degeneration, its well lifted by a copy of the well lift, gates at VSS) gives the cascodes'
VSG, and a divider of like res_high_po (XRK1 over XRK2) takes 0.093 of it. The fold cascodes' gate
diode XNG stands on the divider's tap at 3.3 times their density, so its extra VGS adds a part that
rises with temperature as the sinks' VDSAT does. XNK takes XNG's 5 uA back out of the tap. The
resistor corner cancels in the divider, and no absolute resistor sets the level.

A VSG ratio alone (0.40) put the level 140 mV higher at ss_cold. The fold sinks then left the knee
that had been damping the shifter loops, and ``loop_shifter`` fell to 39.2 degrees at ss_cold and
35.5 at ff_hot_poly_high, both at -40 C. The mixed ratio keeps the level at -40 C where the resistor
had it. With this change alone ``stack_saturation`` read 30.6 mV at ff_hot_poly_high and 28.8 mV
at ff_hot, and in the sign-off run of the finished netlist 29.0 and 23.8 mV.

At ff with 1.62 V it stays short, 10.1 mV at vcm = 0, because the cascodes and the sinks share only
about 31 mV there against the 40 mV that two 20 mV margins need. The lift falls with the supply,
and the sinks' VDSAT sits near its weak-inversion floor (2 n kT/q is about 90 mV at 125 C), so the
level cannot buy room at one end without taking it from the other. A longer XRLD (80 um) raised the
shared room to 51 mV there but left the lift units XWI 68 mV of VSD at ss_cold, and no law of VDD
less a regular-Vt VSG can tell ss_hot from ff_hot_1v62, whose VSG differ by 3 mV. The three
attempts are in doc/records/stack_saturation.

Supply ripple reached X through the fold
----------------------------------------

The ``psrr`` bench found 52.8 dB of input-referred supply rejection at 100 kHz at tt and 45.2 dB at
ff_hot_1v62. Giving each block its own supply in a scratch copy of the bench traced it to the
fold. The fold cascodes XPG2 and XPGx drained into the summing mirror's diode node ``sum``, which
followed VDD at 0.997 V/V, while XPG1 and XPG3 drain into OUTN, which follows it at 0.03 V/V. The
fold sinks below them run about 0.14 V from triode, so the two sides drew unequal ripple currents,
0.38 to 0.88 uA per volt, which pair B had to take up. X then moved about 2 mV per volt of supply.
Per block at tt, ``ddcc_fold`` alone gave 51.7 dB, ``ddcc_out`` 56.3 dB, ``bias`` 59.8 dB,
``miller_buf`` 74 dB and ``trim_dac`` 96 dB at 100 kHz, and the paths partly cancel.

An NMOS cascode XMN, its gate on the class-AB line ``vbn``, now sits between the mirror's diode
and ``sum``, so ``sum`` sits within 20 mV of OUTN at tt and ff_hot and both sides of the fold see
the same drain. The rejection at 100 kHz rose to 60.6 dB at tt, 56.8 at ss_hot, 55.2 at ff_hot,
59.6 at ff_hot_poly_high and 52.5 at ff_hot_1v62, and 1 MHz stayed above 40.7 dB (``psrr``, vcm =
0, nominal, schematic). At ss_cold it barely moved, 48.8 dB, because the mirror's diode node sits
at 0.44 V and leaves XMN in triode, and the class-AB control's PMOS replica is starved there (vbp
near 35 mV with XSP in triode), so OUTP follows only 60 % of the supply.

Equal fold cascodes, and the class-AB replica at ss_cold
--------------------------------------------------------

XPG1 and XPG3 were 12.5 % wider than XPG2 and XPGx because ``sum`` rode near VDD while OUTN sat
near VSS, and the cascodes' DIBL parted their sources when hot. With XMN holding ``sum`` at OUTN's
level that skew put Q1 and Q3 about 5 mV above Q2 and QX and carried supply ripple through the fold
sinks. Back at w = 20 um the rejection at 100 kHz rose by 4 to 9 dB at the hot corners (tt 65.3,
ss_hot 61.2, ff_hot 62.1, ff_hot_poly_high 62.0, ff_hot_1v62 61.4 dB). The nominal drift moved
from -9.7 to 0.9 uV/C at ff_hot and from -2.0 to 3.2 uV/C at ss_cold, and the worst nominal
``offset_hold`` fell from 1.51 to 0.75 mV (``psrr`` and ``offset_hold``, nominal, schematic folds,
extracted ``ddcc_in``).

At ss_cold the rejection stays near 49.6 dB. The class-AB control's PMOS replica stacks two VSG
(XOPR and XAPR) under VDD and leaves its sinks XSP in triode at 1.62 V and -40 C, so OUTP follows
only 60 % of the supply and the output idle moves about 175 uA per volt, and XMN has no room under
the regular-Vt mirror diode there. Replicas that drive vbp and vbn through followers, with their
drains on diodes near the output nodes' levels, kept every sink saturated and gave 60.8 to 65.8
dB at every corner. They need an lvt summing mirror for XMN's room, and that mirror took the step
overshoot at ff_hot to 10.9 % and THD to -59.8 dBc, while the 1 MHz rejection fell to 39.4 dB at
ss_hot and ff_hot_poly_high. They are not used, and ``psrr_100k`` at ss_cold is listed with three
records in doc/records/psrr_100k.

The drift's spread rose with the crossing work
----------------------------------------------

In the sign-off run of this version the held offset's drift has a sigma of 5.2 to 6.6 uV/C over
seeds 1 to 16 at the six corners, against 3.7 to 4.2 uV/C at the four corners of the version
before, and ``offset_hold_3sigma`` reads 3.60 mV at ss_cold against 2.33 mV. The devices' own
sensitivity did not change. A split at ss_hot (scratch copy of ``offset_hold``, nominal, code 32,
1 mV on each gate scaled by the kit's Avt, every analog block) predicts a drift sigma of 0.721 mV
over the range, against 0.708 mV on the version before: the shifter sinks XFK 22 %, the pair fold
sinks XPK 16 %, the class-AB output units 32 %, the summing mirror 16 %, and the fold cascodes XFG
and XPG 10 % (4 % before, since the new fold level moves their drains). What moved is the rest.
Every device added ahead of the fold sinks (the level replica, the well clamps) draws the later
mismatch anew, and a sigma from 16 seeds carries about 18 % of standard error, so this draw reads
0.92 mV where the split predicts 0.72 mV (the last draw read 0.63 mV). Equal fold cascodes also
raised the nominal drift at ss_cold and ss_hot from about 2.0 to 3.1 uV/C (0.47 mV over the range
at ss_hot), because XMN is in triode there and the fold's two drains part again, and that moves
the mean at both ss corners.

Rows that the crossing corners found short
------------------------------------------

The first run of every bench at the two new corners, on the netlist before this work's changes,
found two rows of other blocks short at ff_hot_1v62. ``dac_cascode_saturation`` read 10.4 mV,
which the trim DAC note above mends. ``z_copy`` read 0.291 % and rose to 0.308 % once XMN and equal
fold cascodes moved the output nodes. The class-AB replicas XONR and XOPR set the output units'
idle current. At 13/16 of a unit (more idle) the Z copy erred 0.333 % at ff_hot_1v62 and 0.305 %
at ss_hot, and at 15/16 (less idle) 0.288 % and 0.272 %, so the replicas are now 15/16 of a unit.
That leaves ``classab_idle`` 3.73 uA at ss_cold and ``thd_margin`` -61.6 dBc at ff_hot_1v62
(``zcopy``, ``op_amp`` and ``thd``, nominal, schematic folds, extracted ``ddcc_in``).

An lvt summing mirror, tried for XMN's room at ss_cold, met ``psrr_1m`` at ff_hot_poly_high
(40.05 dB) but put 7.2 to 7.7 mV of nominal offset drift over the range into the ff corners, as
its cascode leaves saturation when hot, and it was not kept.

Three fault patches that no longer applied
------------------------------------------

The new fold level removed XRL and the node ``rl`` that ``fold_replica_wide`` patched, and the
class-AB replicas' new width moved the context of ``classab_wells_on_vdd``. Both were rebuilt from
the current files and pass ``git apply --check``. ``fold_replica_wide`` now draws XNG 12 um wide
instead of 1.2 um and still fails ``bandwidth`` at every corner. The header of
``classab_wells_on_vdd`` named ``thd_margin`` although the fault has been aimed at
``classab_idle`` since the operating-state work, and now names the row it fails (2.28 uA at
ss_cold). A third form of the fold fault, the divider's top on the replica's feed node instead of
the cascode's source, fails ``stack_saturation`` at ff_hot (9.7 mV) and ff_hot_poly_high (8.8
mV). It cannot stand as a fault, because a fault must fail a row that passes without it, and that
row already misses at ff_hot_1v62.

THD with the tone on one input
------------------------------

A low-side shunt holds one input at its grounded end while the other moves with the current, so
the common mode moves by half the signal. The ``thd`` bench drives both inputs in antiphase about a
fixed common mode and never saw this. A bench with the tone on INP and INN held at 26 mV
(``thd_shunt``, INP from -24.4 to 76.4 mV) gave -52.1 dBc at ff_hot_1v62 and -54.9 dBc at ff_hot,
almost all of it second harmonic, against -68.0 dBc at tt (nominal, extracted ``ddcc_in``).

A DC sweep of INP with INN at 25 mV (ff_hot_1v62, nominal, schematic) put the incremental gain 1.7
% lower at -25 mV than at 75 mV. Over that sweep the Y2 follower's VSG moved 1.6 mV, and with it
the shifter node S2 against Y2. The cascode XFC2, whose gate is the input, kept only 10 mV over
VDSAT at -25 mV, so its own VSG rose 12 mV as its drain room shrank. That moved the unit's drain,
and the unit, 30 mV from its own knee with gds/gm of 0.11, turned the 12 mV into 1.6 mV of VSG.
The pair units on Y2 do the same in the same direction, so the two add instead of cancelling. With
antiphase drive each input reaches the bottom in turn, the compression is symmetric and the second
harmonic cancels, which is why ``thd`` stayed near -62 dBc.

Tried on the same sweep: the fold level 30 mV lower gave 1.3 % (the fold sinks went into triode);
cascodes at 600/1.4 gave 1.2 % and took the units' room, since the longer cascode has the higher
\|Vt\|; units at 40/4 gave 1.3 %; both together 1.0 %. A larger lift gave 1.26 % at 0.36 V and 0.55
% at 0.48 V, because the body effect raises the units' \|Vt\| more than the cascodes', whose sources
already sit lower. So the room was the lift's. The lift then came from a regular-Vt diode, whose
threshold moves 24 mV between ss and ff at 125 C where the lvt units move 180 mV, and it fell with
VDD: 0.27 V at ff_hot_1v62 against 0.29 V at ss_hot. Simply more of it would have put pair B's lift
sources in triode at ss_cold and ss_hot, where they already were, and parted the two pairs.

``ddcc_fold`` now takes the lift from XLD, an lvt diode of 16 follower fingers, carrying (VDD -
VSG)/R(XLV) less VSG/R(XLB), with lvt lift sources of eight fingers, two a well. Only resistor
ratios set it, so the poly corner cancels; a first form that added 10 uA from IB moved with the
poly corner and lost the threshold term (0.34 V at ss_hot and 0.36 V at ff_hot_1v62). The lift at
vcm = 0 (nominal, schematic) is 0.13 V at ss_cold, 0.34 V at ss_hot and tt, 0.44 V at ff_hot_1v62
and 0.58 V at ff_hot. XLB and XLV at 108 and 77 kOhm gave 0.42 V at ff_hot_1v62; at 70 and 68
kOhm the threshold term is larger and ss_hot is unchanged. Pair B's lift sources keep 30 mV over
VDSAT at ss_hot and 52 mV at ff_hot_1v62 (scratch operating points, schematic, vcm = 0).

With more room for the cascodes, the fold sinks became the least: 19.999 mV at ff_hot_1v62 (vcm =
0.4) in the first full run, and ``psrr_100k`` at ff_hot_poly_high fell to 59.87 dB. With a
fold-level ratio of 0.103 instead of 0.093 the sinks keep 23.4 mV there and ``psrr_100k`` reads
60.1 dB, and with XLB and XLV at 70 and 68 kOhm as well 60.9 dB (scratch runs, nominal).

Every device added to ``ddcc_fold`` draws the mismatch of every later device anew. On the new draw
``gain_3sigma`` read 18.314 dB at ss_cold (seeds 1 to 16), where the last draw read 18.2999 dB; the
gain's sigma there is 0.078 dB against 0.072 dB, within the 18 % standard error of 16 seeds. The
better follow at the ff corners had raised their low end to 17.77 dB at ff_hot_1v62. R1's units are
now 0.46 % longer than R2's, so R2/R1 is 7.96 and the estimate sits at 18.275 dB at ss_cold and
17.742 dB at ff_hot_1v62 (``cmrr``, seeds 1 to 16, extracted ``ddcc_in``, scratch runs).

With the lift on the lvt threshold the cascodes keep room at ff_hot_1v62, and two rows that stood
as out of reach are met: ``stack_saturation`` reads 21.1 mV at worst (ff_hot_poly_high, the shifter
loads) and 23.5 mV at ff_hot_1v62, and ``cmrr_crossings`` 66.1 dB at worst (ff_hot_1v62, vcm = 0,
seeds 1 to 16), against 9.7 mV and 59.05 dB before. Their records stay in ``doc/records`` as the
attempts that did not reach them. ``pair_match`` fell from 1.57 to 0.80 % at ff_hot_1v62 and stays
out of reach (``signoff run signoff/kernelbridge.toml``, extracted ``ddcc_in``).

``make spreads`` on this version puts the pre-trim offset's sigma at OUT at 36 to 43 mV, against
26 to 29 mV before (schematic, seeds 1 to 20). ``offset_dc`` at tt on the schematic over seeds 1 to
20 gives 4.97 mV rms at the input, against 3.61 mV on the version before; with every lift device
and the lift sinks ten times larger it gives 4.94 mV, so the lift's own mismatch is not the cause.
The old netlist with one extra resistor beside XRLD, which adds the same number of resistors as
XLB and XLV, gave 3.85 mV, and its seed-by-seed offsets do not follow this version's, so it did
not reproduce the new draw. The new draw and the new operating point were not separated. ``pretrim_offset`` is met (6.84 mV at
worst over six seeds, extracted ``ddcc_in``), and ``make yield`` keeps every corner at 100 % within
1.5 mV (worst 1.038 mV at ss_cold).
