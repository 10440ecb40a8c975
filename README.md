# kernelbridge

kernelbridge is a self-calibrating instrumentation amplifier IP on SKY130 for low-side shunt
current sensing in a motor-drive controller. It has 18 dB of fixed gain, at least 10 MHz of
bandwidth and a 0.8 Vpp output centred on a 0.8 V reference, and it trims its own offset every
time it is enabled. The core is a differential difference current conveyor (DDCC) whose PMOS input
pairs are adaptively biased by folded flipped-voltage-follower level shifters, so the pairs'
differential current stays linear in the input. The gain is R2/R1 of res_high_po units of one width.
A 6-bit current-steering DAC into the output stage's virtual ground removes the offset, and a
StrongARM comparator with a SystemVerilog SAR finds the code at power-up.

Every analog block is a hand-written transistor netlist on the kit's devices. The SAR runs inside
ngspice through d_cosim and Verilator, so the calibration rows are simulated on the whole circuit.
The conveyor's matched core (`ddcc_in`: the four level-shifter followers, the pair units, their
cascodes and degeneration resistors) is drawn by a Magic script from the kit's device generators,
and the gain, bandwidth and THD rows run on its extracted netlist. Each group of devices that hangs
from one shifter node sits in its own n-well, which `ddcc_fold` lifts above that node, so the
pairs stay saturated with their inputs at -25 mV on the fastest, hottest corner.

The [datasheet](doc/datasheet.rst) gives the ports, the calibration sequence, every row with its
typical and worst figure, and the main curves.

## Block diagram

```
            +--------+ YN -> Y1  +---------+ OUTP  +----------+  X   R1
INP --100R--| cal_sw |---------->| ddcc_in |------>| ddcc_out |---+--/\/\--+-- VR1 (bias)
INN --100R--|  (TG)  |---------->|         |------>| class-AB |   |        |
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
           | (d_cosim) |--> DONE, TRIM0..TRIM5
           +-----------+
IBIAS --> bias --> one current line a block, and VR1 = VDD/4
```

Pair B holds V(X) at V(Y3) + V(Y1) - V(Y2). Y3 senses R1's far end, so the current in R1 is
(V(Y1) - V(Y2))/R1 wherever VR1 sits. ddcc_out copies the X current into Z, which miller_buf holds
at VREF, so OUT = VREF + (R2/R1)(INP - INN) - R2 I_trim.

## Results

Every row of the specification and of the project, with its limit, typical and worst figure and the
view it ran on, is in the datasheet's results table, which `make datasheet` fills from one `signoff
run signoff/kernelbridge.toml`. The rows run at the specification's four corners and at two
crossings where poly and MOS corners part (ff at 1.98 V and 125 C with high poly, ff at 1.62 V and
125 C with low poly). In the sign-off run of this version (extracted `ddcc_in` wherever the conveyor
is in the bench) the amplifier has one operating state and keeps OUT within 50 mV of its value down
to a supply of 1.35 V at ss_cold, and IBIAS sits at 0.43 V or more with 10 uA taken by an NMOS
mirror. The gain over 16 seeds has a sigma of 0.058 to 0.078 dB, with its mean plus three sigma at
18.275 dB at ss_cold and its mean less three sigma at 17.742 dB (ff at 1.62 V). THD is -63.7 dBc at
worst with the inputs driven in antiphase about a fixed common mode (ff at 1.98 V), and -57.1 dBc at
worst with the tone on INP and INN held at 26 mV, as a low-side shunt drives them (ff at 1.62 V).
Supply rejection referred to the input is 61.0 dB or more at 100 kHz except at ss_cold (50.1 dB),
and 39.4 dB at worst at 1 MHz. After a 0.4 V common-mode edge OUT is back within 4 mV in 95 ns or
less. With the trim code held, the offset drifts 3.6 to 4.7 uV/C typically (median over seeds 1 to
16 at each corner) and 17.3 uV/C at three sigma (`offset_hold`, ff at 1.62 V), so a part should be
calibrated again once its temperature has moved by 65 C (datasheet, Offset over temperature). The
datasheet's table holds every other row's worst figure. `signoff run signoff/ddcc_in.toml` passes
DRC and LVS of the drawn core (26,354 um2, with a p+ ring on VSS and an n-well ring on VDD) and its
`pair_linearity` row.

What is not met yet, and every part not built yet, is listed with its reason in
`signoff/pending`, which CI prints.

## Getting started

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It
judges every row of the specification, and only a run that ends in SIGNOFF PASS is signed off.
It also needs ngspice 45 with `vlnggen`, Verilator, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts at `$FLOW_HOME`, KLayout and the sky130A kit at `$PDK_ROOT`.

```
make demo    # builds the SAR library, draws the core, calibrates, then amplifies a 100 kHz tone at tt
make test    # draws ddcc_in, unit tests, SAR lint, then signoff run on every configuration in signoff/
make flow    # the SAR through the kit's OpenROAD flow to a routed block, then its slack at both corners
make spreads # the model's parameters over 20 mismatch samples of the schematic at each corner
make yield   # calibration yield of the model over 1,000 parameter sets a corner
make plots   # the datasheet's plots from build/signoff/kernelbridge (run first if missing) and model/yield.txt
make datasheet # the datasheet's results and yield tables from the same run
```

`make demo` prints the gain (`gain_db`), the trim code found (`code`) and the residual offset
referred to the input (`offset_mv`). `bash .ci/run` installs what is missing and runs `make test`.
On a fresh clone with 8 cores and an empty HOME, `bash .ci/run` took 32.3 minutes on the version
before the `thd_shunt` bench and the new well lift. On this version a fresh-clone run was still in
the kernelbridge rows after 47.6 minutes (`ddcc_in` had passed), over the 45 minutes that CI may
take, and was stopped there; its longest benches are `offset_hold`, `thd`, `supply_sweep`, `calibration`, `cmrr` and
`thd_shunt` (seconds of simulation summed over each bench's runs).

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | in | shunt sense inputs, 0 to 0.4 V common mode |
| VREF | in | 0.8 V reference; drives gates, the DAC reference and the comparator only |
| IBIAS | in | 10 uA bias current, sunk from the pin by an NMOS mirror; the pin sits at 0.43 V or more |
| CLK | in | 1 MHz clock for the calibration |
| EN | in | high starts a calibration, low resets the SAR asynchronously |
| OUT | out | 0.4 to 1.2 V into 2 pF, centred on VREF |
| DONE | out | high once the trim code is frozen |
| TRIM0..TRIM5 | out | the trim code, offset binary (100000 is no trim) |
| VDD, VSS | supply | 1.62 to 1.98 V |

EN must be held low until VDD has been within its range for 5 us. EN low is the only reset of the
SAR, and there is no power-on reset, so EN must never be tied to VDD.

## Calibration

EN is synchronised by two flops. CAL then rises: the transmission gates open INP from the
conveyor, short its inputs to INN, set the DAC to 100000 and turn on HALF, which subtracts half an
LSB of trim. After three settling cycles, six trials run MSB first. A trial bit is set on a rising
CLK edge, the comparator decides while CLK is low, and the bit is kept on the next rise if OUT is
still above VREF. Because HALF shifts every trial by half an LSB, the truncating search ends on
the nearest code. DONE then rises, CAL and HALF fall, and the code stays frozen until EN falls.
DONE rises 11.50 us after EN (`calibration` bench, `done_us`, tt, seeds 1 to 6, extracted `ddcc_in`).

One output LSB is 5.59 mV, or 0.70 mV referred to the input, and the span referred to the input is
+22.4 mV at code 0 and -21.8 mV at code 63. HALF moves OUT by 0.47 LSB. These come from the `dac`
bench at tt on the nominal netlist with the extracted `ddcc_in`.

## Real-number model

`model/kernelbridge_model.sv` models the amplifier, the trim DAC and the comparator in real
numbers around the SAR, which it instantiates unchanged from `rtl/sar_cal.sv`. It runs in Icarus
(`iverilog -g2012`) and has no continuous-time construct. With c the trim code and c32 the mid
code 100000, the settled output is

```
OUT = VREF + vos_out + sum over k of (c_k - c32_k) * bit_step_k + G * (INP - INN)   CAL low
OUT = VREF + vos_out + sum over k of (c_k - c32_k) * bit_step_k + cal_step          CAL high
```

because CAL shorts the inputs and turns on HALF. OUT follows the settled value through one pole.
It is stepped at every CLK edge and at every change of the settled value, by exp(-dt/tau) over the
time since the last step, which is exact for inputs that only move at those events. The
comparator compares OUT with VREF on the falling edge of CLK while `cmp_en` is high and holds its
answer until the next fall.

The parameters are real input ports of the model, so one simulation can calibrate many parameter
sets. Every offset and step is taken at OUT.

| parameter | unit | meaning |
|---|---|---|
| `gain` | V/V | differential gain G |
| `pole_hz` | Hz | the closed-loop pole |
| `vref` | V | reference, 0.8 V unless set |
| `vos_out_mv` | mV | OUT - VREF with the inputs at rest, CAL low and code 32 |
| `cal_step_mv` | mV | change of OUT when CAL rises at code 32 (the HALF cell and the input switches), about +0.5 LSB |
| `bit_step0_mv` to `bit_step5_mv` | mV | OUT with only bit k set less OUT at code 0, negative |
| `comp_offset_mv` | mV | OUT - VREF at which the comparator's decision flips |

The residual that the model's tools report is (OUT - VREF)/G after DONE, in mV at the input.
`model/model_run.sv` runs one calibration with every parameter given as a plusarg (the command is
on its first line) and prints `model_code`, `model_residual_mv` and `model_done_us`. A missing
plusarg other than `+vref` stops the run with an error.

The `model_tb` bench (`bash benches/model_tb.sh`) checks the model and the SAR together. Its
expected codes come from its own sums of the bit steps. It places offsets a quarter LSB either
side of code boundaries, at both ends of the span, with an ideal and a mismatched DAC and with
comparator offsets, and drives offsets beyond the span both ways. It also drops EN in the middle
of a search, holds an input during calibration and checks the gain and the pole after DONE. DONE
must rise on the twelfth rising CLK edge after EN. The bench prints `failures`, with `done_us` and
`worst_residual_mv` beside it.

`make yield` gives the calibration yield of the model. It reads `model/spreads.csv`, with the
columns `corner,parameter,mean,sigma,samples,source` and one row for each corner and parameter.
For each corner it draws 1,000 parameter sets as independent Gaussians (numpy's `default_rng`,
seeded from the corner's name), calibrates them in one Icarus run (`model/model_yield.sv`) and
writes `model/yield.txt`. That file holds, for each corner, the yield against the 1.5 mV offset
limit, the worst residual and its seed, the histogram of final codes and every failing seed with
its parameters. Its header describes the format. `SPREADS`, `YIELD` and `SEEDS` override the
inputs, for example `make yield SPREADS=tests/cases/spreads_example.csv YIELD=build/yield.txt`
on the made-up spreads that the tests use.

### The model against the transistors

The `model` bench (`tools/model_bench.py`, decks in `benches/model/`) takes every parameter that
depends on the seed from the whole kernelbridge netlist at the row's corner and seed, because
ngspice draws mismatch in instance order and a seed gives the same draw only on the same
netlist. Only the logic changes. In `params.sp` a d_cosim library (`model/param_sequence.sv`)
steps through codes 32, 0, each single bit, CAL at code 32 and code 63, one a microsecond, and OUT
is read before each step. In `comparator.sp` fixed logic levels hold code 32 and clock the
comparator, and twelve short transients bisect the input until OUT - VREF brackets the decision
to 12 uV. `ac.sp` gives the gain and the pole, and `cal.sp` runs the circuit's own calibration.
The bench then runs the model with those parameters and prints `code_error_lsb`, with the
parameters, both pre-trim offsets and both codes beside it.

In the last sign-off run the model ended on the transistors' code in all 12 runs (four corners,
seeds 1 to 3, extracted `ddcc_in`), and each parameter deck's pre-trim offset equalled
`offset_dc`'s for its seed (design notes, The model's parameters draw the calibration's mismatch).

`make spreads` runs the parameter decks over 20 mismatch samples of the schematic at each
corner (about 16 minutes with its default of 6 jobs) and writes `model/spreads.csv`. `make yield` then gives:

| corner | parameter sets | within 1.5 mV | worst residual |
|---|---|---|---|
| tt | 1000 | 1000 (100.0 %) | 0.970 mV (seed 59) |
| ss_cold | 1000 | 1000 (100.0 %) | 1.038 mV (seed 262) |
| ss_hot | 1000 | 1000 (100.0 %) | 0.877 mV (seed 744) |
| ff_hot | 1000 | 1000 (100.0 %) | 0.992 mV (seed 821) |

In `model/spreads.csv` (parameter decks, four corners, seeds 1 to 20, schematic) the pre-trim
offset at OUT has a sigma of 36 to 43 mV (4.5 to 5.4 mV at the input), inside the +-22 mV span,
and the comparator threshold a sigma of 0.79 to 0.95 mV at OUT. Both moved with this version's
well lift, which changed the draw that every later device gets (26 to 29 mV and 0.98 to 1.19 mV
on the previous netlist; design notes, THD with the tone on one input). The model carries no
noise, so these yields bound the trim only.

## SAR layout flow

`make flow` (or `bash flow/run.sh`) takes `rtl/sar_cal.sv` through the kit's stock OpenROAD flow
scripts on sky130hd, from synthesis to the routed and filled block, and stops before the flow's own
LVS. The block is 50 by 50 um, with 927 um2 of cells at 62 % utilisation. The flow repairs timing
after the clock tree at two corners, and the routed block is then timed with OpenSTA at each corner
alone, on the extracted parasitics, with a 5 % derate early and late on cells and nets. Everything
the flow writes goes under `build/flow/`.

| corner | Liberty | setup slack | hold slack |
|---|---|---|---|
| slow | ss, 1.60 V, 100 C | 8.99 ns | 0.631 ns |
| fast | ff, 1.95 V, -40 C | 9.69 ns | 0.159 ns |

The kit has no 1.62 V, 1.98 V or 125 C view. The slow file is the hottest ss one at or below
1.62 V, and the fast file has the kit's highest ff supply, 30 mV short of 1.98 V. The detailed
router ends with 0 violations. The figures are from `bash flow/run.sh` on commit
c6b418d, which took 50 s on 2 cores.

The constraints in `flow/constraint.sdc` follow the calibration timing above. The clock is the real
1 MHz CLK. Q is given from half a period to half a period plus 100 ns after the rising edge, because
the comparator decides after CLK falls. The outputs get 20 ns after the rising edge, much less than
the 300 ns that the amplifier's settling leaves before the next decision. EN is asynchronous, so it
only has a 10 ns bound on its reset tree, and that bound is the worst setup path at both corners.
The worst hold path is the EN synchroniser's second flop at the fast corner.

## Repository

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file: `bias`, `ddcc_in`, `ddcc_fold`, `ddcc_out`, `rgain`, `miller_buf`, `trim_dac`, `sa_comp`, `cal_sw`, and the parent `kernelbridge.sp` |
| `layout/` | `ddcc_in.tcl`, the Magic script that draws the core (`make layout`), and `plot.py` for its picture |
| `rtl/` | `sar_cal.sv` and its d_cosim wrapper `sar_cosim.sv` |
| `model/` | the real-number model `kernelbridge_model.sv`, `model_run.sv` for one calibration, `model_yield.sv` for `make yield`, `param_sequence.sv` for the model bench's parameter deck, and the spreads and yield records |
| `flow/` | the OpenROAD flow for the SAR: `run.sh` (`make flow`), its configuration, constraints and timing script |
| `benches/` | ngspice decks, one a figure group, the model bench's decks in `model/`, and the Icarus benches `reset_tb` and `model_tb` |
| `tools/` | `measure.py` (THD, settling, trim code from waveforms), `results_table.py`, `model_bench.py` (the model bench), `spreads.py` and `yield.py` (`make spreads`, `make yield`), `plots.py`, which draws the datasheet plots from a sign-off run (`make plots`), and `datasheet.py`, which fills the datasheet's tables (`make datasheet`) |
| `signoff/` | `kernelbridge.toml`, `ddcc_in.toml` (DRC, LVS and one row on the drawn core), the locked limits and `pending` |
| `doc/` | `datasheet.rst`, `design_review.rst`, `design_notes.rst`, and in `plots/` the pictures that `tools/plots.py` makes |
| `tests/` | tests of the measurement, yield and plot code, example inputs in `cases/`, and in `faults/` the planted bugs that sign-off must catch |
