Design review
=============

The plan was reviewed twice before circuit work, by reading and hand calculation only. Each
finding below was worked through a concrete failing case. The table keeps the case, how serious it
is, what was changed, and the run that shows the fix. A result of "not yet run" means the part
that the run needs is not built, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - Pair B at 0.8 V left its level shifter's current source 60 to 210 mV short of headroom at
       ss_cold (pfet_01v8_lvt \|Vt\| up to 0.88 V).
     - Serious
     - Both pairs are identical pfet_01v8_lvt quads at 0.48 V or less. R1 returns to VR1 = 0.42 V
       from a follower, and Y3 senses VR1.
     - ``shifter_headroom`` row (``op_ddcc``, vcm 0 and 0.4 V, X at its top). RESULT_1
   * - 2
     - A unity-gain Miller follower of Z cannot take 0.4 to 1.2 V at its inputs.
     - Serious
     - ``miller_buf`` is a transimpedance stage with its + input at VREF, so its inputs stay at
       0.8 V.
     - ``buffer_tail`` row (``op_buf``), ``thd`` at vcm 0 and 0.4 V, ``buffer_stability``. RESULT_2
   * - 3
     - Uncascoded Z copy: Z moving against the copy's output resistance cost 0.3 to 0.6 dB of gain
       and put HD3 near -50 dBc.
     - Serious
     - Z is a virtual ground, and the X driver and Z copy are cascoded alike.
     - ``z_copy`` row (``zcopy``). RESULT_3
   * - 4
     - gm of pair A against pair B drifts 0.17 to 0.34 dB with vcm.
     - Serious
     - Each pair device folds into an NMOS cascode whose gate rides the device's own source, so
       its VSD stays constant over common mode.
     - ``pair_match`` row (``ddcc_gm``, vcm 0 and 0.4 V). RESULT_4
   * - 5
     - A sign-only comparator leaves up to 1 LSB of residual, and the offset stack came to 1.7 mV.
     - Serious
     - A half-LSB cell in ``trim_dac`` is on while CAL is high, so the truncating search lands on
       the nearest code. Its sign is set by the second review, case 1.
     - ``cal_residual`` row (``calibration``, six seeds). RESULT_5
   * - 6
     - Model parameters from separate block runs draw other mismatch than the transistor run.
     - Serious
     - Every seed-dependent model parameter comes from the whole netlist at the same seed.
     - Not yet run: the model and its parameter decks are not built.
   * - 7
     - EN high at power-up with no reset, and Verilator's zero start hides unknown flops.
     - Serious
     - EN low is the asynchronous reset. Verilator is built with unique random initial values.
       The second review, case 2, tightens the enable rule.
     - Not yet run: the calibration run at ss_cold with EN at the end of the supply ramp and the
       Icarus reset test are not built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - HALF added half an LSB, so a truncating search ended 0.5 to 1.5 LSB away, always on one
       side, and the offset stack reached 2.07 mV.
     - Serious
     - HALF subtracts half an LSB (the direction of a lower code) while CAL is high, so the search
       rounds to the nearest code.
     - ``cal_residual`` row and the ``dac`` bench. RESULT_R1
   * - 2
     - EN tied to VDD never resets the SAR, which can power up reporting DONE with a false code.
     - Serious
     - EN must be held low until VDD has been in range for 5 us. The README's port table states
       the rule, and the start-up bench keeps EN low.
     - Not yet run as a fault case: a power-on reset is not built.
   * - 3
     - PMOS cascodes on the pair drains need gate voltages below VSS at vcm = 0.
     - Serious
     - The pair drains fold into NMOS cascodes whose gates ride the pair sources, which stay
       inside the supplies.
     - ``fold_headroom`` row (``op_ddcc``, vcm 0 and 0.4 V, every corner). RESULT_R3
