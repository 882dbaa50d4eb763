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
| tos4..tos0 | input | offset trim, offset binary, 16 = no correction, about 0.47 mV a step, referred to the buffer input |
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

Every figure below comes from the clean-clone CI run of 2026-12-25 on commit f32ad9d, through
`signoff run` on signoff/maat_ladder.toml (verdict SIGNOFF PASS), signoff/att_core.toml (SIGNOFF
PASS) and signoff/crossings.toml (SIGNOFF PASS). The source column says what each figure was
simulated on:

| source | circuit |
|---|---|
| att_core C-only | the whole transistor circuit, with att_core as Magic's capacitance-only extraction of its third drawing, the buffer, cm driver, DAC and bias from their schematics with estimated wire loads, and ladder_ctrl as its synthesised netlist of kit cells at transistor level (signoff's own table says "on the schematic" for this) |
| att_core RC | att_core alone, as signoff's RC extraction of the same drawing, between 1 kOhm ports |
| model | the Verilog-A model fitted at each corner from the model bench's own block simulations |
| RTL, routed cells | ladder_ctrl's register-level logic, and its cells as the stock flow routes them |

Rows with mismatch ran 20 fixed-seed dies at each of the five locked corners; the crossings ran
the nominal die. doc/datasheet.rst gives every row at every corner with its margin. The offset
rows (offset, offset_fast_spread, offset_lp_spread) and the untrimmed offsets below are referred to
the buffer input (out - vocm divided by 16/7).

| row | limit | tt | worst locked corner | worst crossing | source |
|---|---|---|---|---|---|
| step_error (10 MHz, trimmed) | at most 0.3 dB | 0.117 dB (worst of 20 dies) | 0.124 dB, ss_cold | 0.106 dB, ss_hot_highrc | att_core C-only |
| step_error_100k (own row) | at most 0.3 dB | 0.109 dB (worst of 20 dies) | 0.144 dB, ff_cold | 0.121 dB, ss_cold_highv | att_core C-only |
| step_error of att_core alone (own configuration) | at most 0.3 dB | 0.131 dB | 0.136 dB, ss_hot | | att_core RC |
| bandwidth_fast | at least 50 MHz | 66.2 MHz | 58.8 MHz, ss_hot | 50.8 MHz, ff_hot_highrc | att_core C-only |
| bandwidth_lp | at least 10 MHz | 27.5 MHz | 24.0 MHz, ss_hot | 19.5 MHz, ff_hot_highrc | att_core C-only |
| thd_fast | at most -50 dBc | -61.9 dBc | -54.6 dBc, ss_hot | -54.0 dBc, ff_hot_lowv | att_core C-only |
| thd_lp | at most -50 dBc | -63.4 dBc | -55.7 dBc, ss_hot | -55.6 dBc, ff_hot_lowv | att_core C-only |
| pm_buffer_fast | at least 55 deg | 66.0 deg | 62.2 deg, ss_cold | 61.0 deg, ss_cold_lowrc | att_core C-only |
| pm_buffer_lp | at least 55 deg | 70.8 deg | 69.8 deg, ss_hot | 67.3 deg, ss_cold_lowrc | att_core C-only |
| pm_cm_fast (least of the 16 states) | at least 55 deg | 69.3 deg | 64.5 deg, ff_hot | 63.8 deg, ff_hot_lowv | att_core C-only |
| pm_cm_lp (least of the 16 states) | at least 55 deg | 69.3 deg | 64.6 deg, ff_hot | 63.9 deg, ff_hot_lowv | att_core C-only |
| offset (trimmed, worse range) | at most 2 mV | 0.45 mV (worst of 20 dies) | 0.92 mV, ff_hot | 0.65 mV, ff_hot_highrc | att_core C-only |
| offset_fast_spread (own row, mean and 3 sigma) | -2 to 2 mV | | -0.87 to 0.69 mV over all corners | | att_core C-only |
| offset_lp_spread (own row, mean and 3 sigma) | -2 to 2 mV | | -1.00 to 1.10 mV over all corners | | att_core C-only |
| supply_fast (1.0 Vpp, 0 dB, clock running) | at most 2.6 mA | 1.609 mA | tt only | 2.00 mA, ff_hot_highrc (printed) | att_core C-only |
| supply_lp (1.0 Vpp, 0 dB, clock running) | at most 0.8 mA | 0.737 mA | tt only | 0.89 mA, ff_hot_highrc (printed) | att_core C-only |
| main_typical (1 MHz transient through the registers) | at most 0.3 dB | 0.082 dB | tt only | | att_core C-only |
| main | at most 0.3 dB | 0.082 dB | 0.087 dB, ss_cold | | att_core C-only |
| model_gain | at most 0.1 dB | 0.0026 dB | 0.0038 dB, ss_hot | | model against att_core C-only |
| model_phase (own row) | at most 1 deg | 0.061 deg | 0.073 deg, ss_cold | | model against att_core C-only |
| full_scale (own row) | 0.966 to 1.035 Vpp | 1.005 Vpp | 0.999 Vpp, ss_hot | | model |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | | | RTL |
| flow_violations | 0 | 0 | | | routed cells |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.441 ns slow, 0.257 ns fast | | | routed cells |
| phase_spread (stretch) | at most 2 deg | 1.13 deg | 1.21 deg, ss_hot | | att_core C-only |
| noise (stretch) | at most 150 uVrms | 217 uVrms | 255 uVrms, ff_hot | | missed, att_core C-only |

bandwidth_lp is a small-signal figure. In the low-power range the buffer slews at full scale: a
full-scale output at 10 MHz compresses by several dB and fails the step accuracy, and full scale in
that range is characterised at 1 MHz (thd_lp). Full-scale signals well above 1 MHz belong in the
fast range.

The same run printed these figures, which no row judges. Untrimmed, the worst step error of the
20 dies is 0.121 dB at tt and 0.146 dB at ff_cold. In 14 of the 100 dies the trimmed figure at the
die's corner is worse than the untrimmed one, by at most 0.0012 dB except at ss_hot, where three
dies lose 0.008, 0.014 and 0.039 dB, because the code is chosen at 27 C and 1.8 V. Untrimmed, the
worst offset is 3.4 mV at tt and 3.8 mV at ff_cold. The buffer loop crosses over at 69 MHz (fast)
and 20 MHz (low-power) at tt. The common-mode loop has its least margin in state 15 at every
corner, where every shunt arm hangs on cm (347 MHz crossover at tt, against 442 MHz and 85.9 deg
in state 0). After a load the output deviates from its settled waveform by at
most 97 mV at tt and 157 mV at ff_cold (glitch_mv of main). The supply figures at the crossings are
printed, not judged: the specification states supply current at tt.

`make mc-offset` and `make mc-steps` ran 200 dies on the first drawing of att_core (`signoff sim`,
2026-12-24, on the tree of commit 2e138ff, capacitance-only extraction): every die met offset at
ff_hot, the worst at 1.30 mV, with the mean plus and minus three sigma within -0.83 to 0.75 mV
(fast) and -0.43 to 1.27 mV (low-power), and every die met step_error and step_error_100k at
ss_hot, the worst at 0.140 dB (10 MHz) and 0.120 dB (100 kHz). They were not rerun on the third
drawing.

Rows that are not met, and parts of the plan that are not built yet, are listed in
`signoff/pending`, which CI prints: the stretch noise row, direct Newton at the whole circuit's
operating points (review finding D7), the modes and operating conditions not yet closed, the
leaves not yet drawn, the model's linearity and transitions, and two budgets of att_core's
drawing (the fixed wiring of 5 Ohm an arm and the 6 MHz of state-0 bandwidth lost to wiring
capacitance) that three drawings did not meet.

## Layout

`make layout` runs layout/att_core.tcl in Magic and writes build/layout/att_core.gds, which is not
committed. The script draws the whole attenuator from the kit's device generators: 400 resistor
units of 2 kOhm in an array of 11 rows of 40 with a ring of dummies, each bit's rows in mirror
about the middle row and every unit under the same metal, and below the array two tiers, the
switches with each MIM capacitor and trim switch beside its shunt switch, then the gate resistors
and inverter drivers. The cell is 39,444 um2 (third drawing). signoff/att_core.toml judges the
drawn cell on signoff's RC extraction: drc (KLayout and Magic), lvs, the extraction, its own row on
att_core alone (step error between 1 kOhm ports at 10 MHz) and a planted layout fault (one
resistor unit joined to the wrong net, which lvs must refuse). `make extract` writes the netlist
that the benches of signoff/maat_ladder.toml and signoff/crossings.toml simulate,
build/layout/att_core.sim.spice: Magic's flat capacitance-only extraction of the GDS, with the
ports in the schematic's order and the shorted dummy units left out. `make wiring` reports the
wiring resistance of every arm from an RC extraction and prints the `wire` lines that the
attenuator synthesis takes, and `tests/unit_metal.test` checks the metal over every unit body of
the drawn GDS. doc/att_core_layout.png shows the cell (`make layout-png` renders it from the GDS
with KLayout's python module, `$PYTHON_EXE`).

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

`make test` is the test command. On a clean clone with an empty HOME, on 8 cores on 2026-12-25
(`/usr/bin/time -v`, user plus system), `.ci/run` took 23 min 24 s and 152.3 CPU minutes at
commit f32ad9d, the run that the results above come from, with the three sign-off configurations
running side by side and the common-mode loop run in all 16 states. Four later runs changed no
simulated netlist and wrote the same figures: 6127e44 (22 min 33 s, 146.9 CPU minutes), bbd347b
(25 min 50 s, 153.6) and two on 54d0e37 (32 min 55 s and 217.8 CPU minutes, then 23 min 17 s and
149.8). In the 217.8-minute run every sign-off phase took about 1.5 times as long as in the
others on the same decks, so the spread is not in the work; the machine's load at the time was not
recorded, and a run so slowed exceeds the 200 CPU minutes allowed for CI. On commit e5de366, with
that loop run in state 0 alone, it took 24 min 10 s and 162.8 CPU minutes, 10 more than f32ad9d,
whose longer stability bench was estimated to cost 12 more: the spread between runs on this
machine, noted in the design notes (CPU budget of the work beyond the specification), exceeds that
addition. On commit dabed32, whose extracted netlist held the same
capacitors in another order, it took 24 min 29 s and 163.1 CPU minutes with the same verdicts. On commit
1664f79, the same design with the configurations run one after another and the crossings' supply
printed at all five crossings, it took 32 min 38 s and 195.6 CPU minutes; the design notes (CPU
budget of the work beyond the specification) give where the time goes. The signed design before
the redrawn attenuator and the model with every state took 22 min 39 s to 24 min 28 s and 145.5
to 155.6 CPU minutes (commits 2e138ff, 86855ad and 1462276, 2026-12-24). At 153.6 CPU minutes,
the highest of the unslowed runs, a 2-core machine needs about 77 minutes; at the slowed run's
217.8, about 109 minutes, within CI's 120-minute limit. `make synth` rewrites the attenuator synthesis
output, which is committed and must equal a fresh run.

| path | contents |
|---|---|
| cells/ | xschem leaves (att_core, buffer, cmdrv, bias, osdac) and the SPICE top level with the registers, the analog path and its loop points |
| rtl/ | ladder_ctrl in SystemVerilog |
| model/ | the Verilog-A model for OpenVAF and the scripts of `make sweeps`, `make spectrum` and `make two-tone` |
| flow/ | ladder_ctrl through the stock OpenROAD flow on sky130hd, and the flow bench |
| benches/ | ngspice decks, one for each group of rows, and the shared harness |
| layout/ | Magic script that draws att_core from the kit's device generators, its flat extraction and the script that readies that netlist for the benches, the wiring report of each arm and its synthesis entries, the metal check of the unit bodies and the layout plot |
| synth/ | attenuator synthesis script, its input and its generated output; ladder_ctrl's synthesis and its conversion to a transistor netlist of kit cells |
| tests/ | tcltest suites of the project's scripts and measurements (synthesis, netlist comparisons, extraction, model fit, logic bench, flow reports, gate netlist, datasheet table); inputs in tests/cases/, a kit excerpt in tests/fixtures/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (maat_ladder.toml, att_core.toml for the drawn attenuator), corners where passives move against transistors (crossings.toml), locked limits and the pending list |
| doc/ | datasheet, its plots and the scripts that make them, design review table and design notes |

Outside CI, `make mc` runs 200 dies of steps and offset at their worst corners, `make sweeps` the
model's gain and phase of every state in both ranges at every corner (build/sweeps), `make
spectrum` and `make two-tone` long records on the model at tt (build/records), and `make
plots` the datasheet's plots from a whole run, the sweeps and `make mc-offset` (it installs
matplotlib from PyPI into a virtual environment under build/).
