# maat-ladder

maat-ladder is the baseband step-gain block of one I or Q path in a SKY130 direct-conversion
receiver. A 4-bit two-state attenuator (0 to 15 dB in 1 dB steps, Z0 = 1 kOhm) is followed by a
non-inverting class-AB buffer that drives the ADC with 1.0 Vpp centred at 0.9 V into 2 pF. A
class-AB flipped voltage follower holds the common-mode node to which every shunt arm and the
termination return. The main figure is step accuracy within 0.3 dB after trim, held over 1.62 to
1.98 V and -40 to 85 C. Every block is built from the kit's transistors, res_high_po resistors and MIM capacitors.

```
             +--------------------------- att_core ----------------------------+
 in --[Rs 1k]+--[1 dB]--[4 dB]--[8 dB, t8 trim]--[2 dB]--+-- term              |
             |    shunt arms to cm, gate resistors and    |                     |
             |    inverter drivers from a[3:0] and t8[2:0]+--[Rt 1k]-- cm       |
             +-----------------------------------------------------------------+

 term --> (+) buffer, gain 16/7, lp --> out (ADC, 2 pF)
          (-) fb <-- Rf from out, Rg to vss, osdac current from tos[4:0]

 vocm --> cmdrv: folded FVF holds cm at vocm x Rg / (Rf + Rg)
 ibias --> bias: plain mirrors to buffer, cmdrv and osdac
```

The preceding stage takes its common mode from `cm`, so no dc flows in the shunt arms. For full
scale it swings 1.0 Vpp behind the on-chip 1 kOhm source resistor, which takes its own output down
to about -0.09 V. The IP accepts this because `in` meets only poly, and the preceding stage must be
designed for it.

## Ports

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | preceding-stage output, ahead of the on-chip 1 kOhm |
| cm | output | common-mode node, about 0.39 V, for the preceding stage |
| out | output | ADC input, 2 pF |
| vocm | input | 0.9 V common-mode reference from the ADC |
| ibias | input | 10 uA, sunk by a diode nfet |
| clk | input | register clock, 10 ns, needed only for a load and the two edges after it |
| rst_n | input | asynchronous reset, low active, released in step with clk |
| ld | input | loads the four codes on the rising clk edge |
| a3..a0 | input | 8, 4, 2 and 1 dB bits, 1 = attenuate |
| lp | input | 1 = low-power range |
| tos4..tos0 | input | offset trim, offset binary, 16 = no correction, about 0.47 mV a step |
| t82..t80 | input | 8 dB bit trim, 4 = nominal, 0.05 dB a step |

The codes pass through ladder_ctrl, whose registers take them on the rising clk edge while ld is
high. A change of the attenuation code first applies the old code OR the new one for two clocks,
so no transition passes through less attenuation than either end, and then the new code. Reset
gives a = 15, lp = 1, tos = 16 and t8 = 4. doc/datasheet.rst gives the timing.

Both trim codes are found at 27 C and 1.8 V for each die and held at every corner. The 8 dB trim
takes the code with the least worst step error over states 8 to 15 at 10 MHz, walking from code 4
one code at a time while the score falls. The offset trim is a 5-step binary search on the mean of
out - vocm in both ranges, followed by a comparison of the neighbouring codes by the worse range, so
one held code serves the fast and the low-power range.

## Results

Every figure below comes from the clean-clone CI run of 2026-12-24 on commit 2e138ff, through
`signoff run` on signoff/maat_ladder.toml (verdict SIGNOFF PASS), signoff/att_core.toml (SIGNOFF
PASS) and signoff/crossings.toml (SIGNOFF PASS). The attenuator is the extraction of its drawn
layout (capacitance only, see "Layout" below); the buffer, cm driver, DAC and bias are simulated
from their schematics with estimated wire loads, and ladder_ctrl as its synthesised netlist of kit
cells at transistor level, which is why signoff's own table says "on the schematic". model_gain
and full_scale come from the Verilog-A model fitted at each corner, the logic rows from the RTL
and the flow rows from the routed standard cells. Rows with mismatch ran 20 fixed-seed dies at
each of the five locked corners; the crossings ran the nominal die. doc/datasheet.rst gives every
row at every corner with its margin.

| row | limit | tt | worst locked corner | worst crossing | source |
|---|---|---|---|---|---|
| step_error (10 MHz, trimmed) | at most 0.3 dB | 0.110 dB (worst of 20 dies) | 0.126 dB, ss_hot | 0.100 dB, ff_hot_lowv | att_core extracted |
| step_error_100k (own row) | at most 0.3 dB | 0.100 dB (worst of 20 dies) | 0.121 dB, ff_cold | 0.113 dB, ss_cold_highv | att_core extracted |
| bandwidth_fast | at least 50 MHz | 66.2 MHz | 60.0 MHz, ss_hot | 51.1 MHz, ff_hot_highrc | att_core extracted |
| bandwidth_lp | at least 10 MHz | 27.4 MHz | 24.0 MHz, ss_hot | 19.5 MHz, ff_hot_highrc | att_core extracted |
| thd_fast | at most -50 dBc | -62.2 dBc | -54.9 dBc, ss_hot | -54.1 dBc, ff_hot_lowv | att_core extracted |
| thd_lp | at most -50 dBc | -63.7 dBc | -55.9 dBc, ss_hot | -55.8 dBc, ff_hot_lowv | att_core extracted |
| pm_buffer_fast | at least 55 deg | 66.1 deg | 62.2 deg, ss_cold | 61.1 deg, ss_cold_lowrc | att_core extracted |
| pm_buffer_lp | at least 55 deg | 70.8 deg | 69.8 deg, ss_hot | 67.3 deg, ss_cold_lowrc | att_core extracted |
| pm_cm_fast | at least 55 deg | 67.1 deg | 61.5 deg, ff_hot | 61.4 deg, ff_hot_lowv | att_core extracted |
| pm_cm_lp | at least 55 deg | 67.1 deg | 61.5 deg, ff_hot | 61.4 deg, ff_hot_lowv | att_core extracted |
| offset (trimmed, worse range) | at most 2 mV | 0.48 mV (worst of 20 dies) | 0.97 mV, ff_cold | 0.65 mV, ff_hot_highrc | att_core extracted |
| offset_fast_spread (own row, mean and 3 sigma) | -2 to 2 mV | | -0.82 to 0.97 mV over all corners | | att_core extracted |
| offset_lp_spread (own row, mean and 3 sigma) | -2 to 2 mV | | -1.32 to 1.15 mV over all corners | | att_core extracted |
| supply_fast (1.0 Vpp, 0 dB, clock running) | at most 2.6 mA | 1.608 mA | tt only | 2.00 mA, ff_hot_highrc (printed) | att_core extracted |
| supply_lp (1.0 Vpp, 0 dB, clock running) | at most 0.8 mA | 0.737 mA | tt only | 0.89 mA, ff_hot_highrc (printed) | att_core extracted |
| main_typical (1 MHz transient through the registers) | at most 0.3 dB | 0.061 dB | tt only | | att_core extracted |
| main | at most 0.3 dB | 0.061 dB | 0.089 dB, ss_hot | | att_core extracted |
| model_gain | at most 0.1 dB | 0.038 dB | 0.049 dB, ss_hot | | model against att_core extracted |
| full_scale (own row) | 0.966 to 1.035 Vpp | 1.0005 Vpp | 0.994 Vpp, ff_hot | | model |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | | | RTL |
| flow_violations | 0 | 0 | | | routed cells |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.441 ns slow, 0.257 ns fast | | | routed cells |
| phase_spread (stretch) | at most 2 deg | 0.76 deg | 1.03 deg, ss_cold | | att_core extracted |
| noise (stretch) | at most 150 uVrms | 217 uVrms | 255 uVrms, ff_hot | | missed, att_core extracted |

The same run printed these figures, which no row judges. Untrimmed, the worst step error of the
20 dies is 0.108 dB at tt and 0.164 dB at ss_hot. In 17 of the 100 dies the trimmed figure at the
die's corner is worse than the untrimmed one, by at most 0.0014 dB except at ff_cold, where two
dies lose 0.0095 and 0.012 dB, because the code is chosen at 27 C and 1.8 V. Untrimmed, the worst offset is
4.0 mV at tt and 4.2 mV at ff_cold. Each state's step errors at 100 kHz, 1 MHz and 10 MHz agree
within 0.046 dB at tt and 0.056 dB everywhere. The buffer loop crosses over at 69 MHz (fast) and
20 MHz (low-power) at tt. After a load the output deviates from its settled waveform by at most
98 mV at tt and 152 mV at ff_cold (glitch_mv of main, at the change to state 4 or state 8). The
supply figures at the crossings are printed, not judged: the specification states supply current
at tt.

`make mc-offset` ran 200 dies of offset at ff_hot on the extracted attenuator (`signoff sim`,
2026-12-24, on the tree of commit 2e138ff): every die met the row, the worst at 1.30 mV, and the
mean plus and minus three sigma lie within -0.83 to 0.75 mV (fast) and -0.43 to 1.27 mV
(low-power). `make mc-steps` ran 200 dies of steps at ss_hot on the same tree: every die met
step_error and step_error_100k, the worst at 0.140 dB (10 MHz) and 0.120 dB (100 kHz).

Rows that are not met are listed in `signoff/pending`, which CI prints: the stretch noise row, and
direct Newton, which still fails at every operating point of the whole circuit (review finding
D7, pending row convergence_d7); the configurations find each one by source stepping.

## Layout

`make layout` runs layout/att_core.tcl in Magic and writes build/layout/att_core.gds, which is not
committed. The script draws the whole attenuator from the kit's device generators: 400 resistor
units of 2 kOhm in 11 rows of 40 with a ring of dummies, each bit's rows in mirror about the
middle row, and below them two tiers, the series and shunt switches, trim switches and MIM
capacitors above and the gate resistors and inverters below, joined to the array through channels
of metal4 tracks. The shunt switches return into a metal4 cm strap. signoff/att_core.toml judges
the drawn cell: drc (KLayout and Magic), lvs, extraction, its own row on att_core alone (step
error between 1 kOhm ports at 10 MHz) simulated on Magic's RC extraction, and a planted layout
fault (one resistor unit joined to the wrong net, which lvs must refuse). `make wiring` reports
the wiring resistance of every arm from that RC extraction. `make extract` writes the netlist that
the whole-circuit benches simulate, build/layout/att_core.sim.spice: Magic's flat
capacitance-only extraction of the GDS, with the ports in the schematic's order and the shorted
dummy units left out. signoff/maat_ladder.toml and signoff/crossings.toml name it as the cell's
extraction, so signoff checks it against the schematic, and simulate it in every bench. doc/att_core_layout.png shows the cell (`make layout-png` renders it
from the GDS with KLayout's python module, `$PYTHON_EXE`).

![att_core layout](doc/att_core_layout.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip image. Its main
configuration is `signoff/maat_ladder.toml` with the specification's limits in
`signoff/maat_ladder.limits.toml`; `signoff/att_core.toml` signs the drawn attenuator and
`signoff/crossings.toml` runs the corners where passives move against the transistors. The last line of `signoff run` is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Set-up and use

The tools come with the chip image (ngspice, xschem, Magic, OpenVAF, Yosys, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, signoff, tclsh and the sky130A kit under
`$PDK_ROOT`). On a fresh machine:

```
make main       # netlists, att_core drawn and extracted, the model and ladder_ctrl's netlist, then the main bench at tt
.ci/run         # installs what CI needs, then make test: everything built from source, unit tests, signoff run
```

`make test` is the test command. On a clean clone with an empty HOME, on 8 cores on 2026-12-24
(`/usr/bin/time -v`, user plus system), `.ci/run` took 22 min 39 s and 145.5 CPU minutes at
commit 2e138ff, the run that the results above come from, with the model, the logic, the flow and
ladder_ctrl at transistor level in main and supply. The same run on commit 86855ad, which changes
only documents, the plot and sweep scripts and one test input, took 24 min 28 s and 155.6 CPU
minutes, with the same verdicts and every figure of maat_ladder.toml and crossings.toml equal but
main at tt (0.0609625 against 0.0609496 dB). On commit 1462276, which writes the model's harness
once for the model bench and the sweeps, it took 23 min 33 s and 155.5 CPU minutes, with the same
verdicts and every figure equal to the run on 2e138ff. Earlier runs took 14 min 35 s and 107.2 CPU minutes
(commit 003eced, before the model and the logic) and 25 min 25 s and 184.8 CPU minutes (commit
1244a0f, gmin stepping). At 156 CPU minutes a 2-core machine needs about 78 minutes, within CI's
120-minute limit. `make synth` rewrites the attenuator synthesis output, which is committed and
must equal a fresh run.

| path | contents |
|---|---|
| cells/ | xschem leaves (att_core, buffer, cmdrv, bias, osdac) and the SPICE top level with the registers, the analog path and its loop points |
| rtl/ | ladder_ctrl in SystemVerilog |
| model/ | the Verilog-A model for OpenVAF and the scripts of `make sweeps`, `make spectrum` and `make two-tone` |
| flow/ | ladder_ctrl through the stock OpenROAD flow on sky130hd, and the flow bench |
| benches/ | ngspice decks, one for each group of rows, and the shared harness |
| layout/ | Magic script that draws att_core from the kit's device generators, its flat extraction and the script that readies that netlist for the benches |
| synth/ | attenuator synthesis script, its input and its generated output; ladder_ctrl's synthesis and its conversion to a transistor netlist of kit cells |
| tests/ | tcltest suites of the project's scripts and measurements (synthesis, netlist comparisons, extraction, model fit, logic bench, flow reports, gate netlist, datasheet table); inputs in tests/cases/, a kit excerpt in tests/fixtures/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (maat_ladder.toml, att_core.toml for the drawn attenuator), corners where passives move against transistors (crossings.toml), locked limits and the pending list |
| doc/ | datasheet, its plots and the scripts that make them, design review table and design notes |

Outside CI, `make mc` runs 200 dies of steps and offset at their worst corners, `make sweeps` the
model's gain and phase of every state in both ranges at every corner (build/sweeps), `make
spectrum` and `make two-tone` long records on the model at tt (build/records), and `make
plots` the datasheet's plots from a whole run, the sweeps and `make mc-offset` (it installs
matplotlib from PyPI into a virtual environment under build/).
