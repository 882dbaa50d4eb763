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
| a3..a0 | input | 8, 4, 2 and 1 dB bits, 1 = attenuate |
| lp | input | 1 = low-power range |
| tos4..tos0 | input | offset trim, offset binary, 16 = no correction, about 0.47 mV a step |
| t82..t80 | input | 8 dB bit trim, 4 = nominal, 0.05 dB a step |

Both trim codes are found at 27 C and 1.8 V for each die and held at every corner. The 8 dB trim
takes the code with the least worst step error over states 8 to 15 at 10 MHz, walking from code 4
one code at a time while the score falls. The offset trim is a 5-step binary search on the mean of
out - vocm in both ranges, followed by a comparison of the neighbouring codes by the worse range, so
one held code serves the fast and the low-power range.

## Results

Every figure below comes from the schematic (xschem leaves, estimated wire loads) simulated in
ngspice through `signoff`, in the runs `signoff run signoff/maat_ladder.toml` (verdict SIGNOFF
OPEN) and `signoff run signoff/crossings.toml` (verdict SIGNOFF PASS) of 2026-12-24 on commit
3830266. Only the resistor array of the attenuator is drawn yet (see "Layout" below), so no
figure comes from an extracted layout, and the Verilog-A model does not exist yet. Those runs used
the kit's generic res_high_po model for the attenuator's units; att_core now uses the
res_high_po_1p41 model of the same drawn unit, which Magic extracts. The clean-clone CI runs on
commits fc161cf and 9067dc6, with those units, printed the same value as the table for every row.
Rows with mismatch ran 20 fixed-seed dies at each of the five locked corners; the crossings ran the nominal die. The clean-clone CI run on commit 4caf5c0 printed
the same values for every row.

| row | limit | tt | worst locked corner | worst crossing | status |
|---|---|---|---|---|---|
| step_error (10 MHz, trimmed) | at most 0.3 dB | 0.096 dB (worst of 20 dies) | 0.121 dB, ss_hot die 15 | 0.074 dB, ss_hot_highrc | met on the schematic |
| step_error_100k (own row) | at most 0.3 dB | 0.092 dB (worst of 20 dies) | 0.106 dB, ss_hot die 16 | 0.068 dB, ss_cold_highv | met on the schematic |
| bandwidth_fast | at least 50 MHz | 79.6 MHz | 67.1 MHz, ss_hot | 60.5 MHz, ff_hot_highrc | met on the schematic |
| bandwidth_lp | at least 10 MHz | 28.7 MHz | 24.7 MHz, ss_hot | 20.3 MHz, ff_hot_highrc | met on the schematic |
| thd_fast | at most -50 dBc | -62.2 dBc | -54.8 dBc, ss_hot | -54.2 dBc, ff_hot_lowv | met on the schematic |
| thd_lp | at most -50 dBc | -63.7 dBc | -55.8 dBc, ss_hot | -55.9 dBc, ff_hot_lowv | met on the schematic |
| pm_buffer_fast | at least 55 deg | 66.0 deg | 62.1 deg, ss_cold | 61.0 deg, ss_cold_lowrc | met on the schematic |
| pm_buffer_lp | at least 55 deg | 70.8 deg | 69.8 deg, ss_hot | 67.3 deg, ss_cold_lowrc | met on the schematic |
| pm_cm_fast | at least 55 deg | 70.1 deg | 64.2 deg, ff_hot | 63.9 deg, ff_hot_lowv | met on the schematic |
| pm_cm_lp | at least 55 deg | 70.1 deg | 64.1 deg, ff_hot | 63.9 deg, ff_hot_lowv | met on the schematic |
| offset (trimmed, worse range) | at most 2 mV | 0.65 mV (worst of 20 dies) | 1.01 mV, ff_hot die 8 | 0.65 mV, ff_hot_highrc | met on the schematic |
| offset_fast_spread (own row, mean and 3 sigma) | -2 to 2 mV | | -1.05 to 0.90 mV over all corners | | met on the schematic |
| offset_lp_spread (own row, mean and 3 sigma) | -2 to 2 mV | | -1.10 to 1.25 mV over all corners | | met on the schematic |
| supply_fast (1.0 Vpp, 0 dB) | at most 2.6 mA | 1.614 mA | tt only | 2.02 mA, ff_hot_highrc (printed) | met on the schematic |
| supply_lp (1.0 Vpp, 0 dB) | at most 0.8 mA | 0.717 mA | tt only | 0.87 mA, ff_hot_highrc (printed) | met on the schematic at tt |
| main_typical (1 MHz transient) | at most 0.3 dB | 0.059 dB | tt only | | met on the schematic |
| main | at most 0.3 dB | 0.059 dB | 0.117 dB, ss_hot | | met on the schematic |
| model_gain | at most 0.1 dB | | | | not built, pending |
| logic and flow rows | | | | | not built, pending |
| phase_spread (stretch) | at most 2 deg | 0.90 deg | 1.31 deg, ss_cold | 1.59 deg, ff_hot_highrc | met on the schematic |
| noise (stretch) | at most 150 uVrms | 217 uVrms | 256 uVrms, ff_hot | | missed on the schematic |

The same runs printed these figures, which no row judges. Untrimmed, the worst step error of the
20 dies is 0.096 dB at tt and 0.127 dB at ss_hot; the trimmed worst is no larger than the
untrimmed one in any of the 100 dies. Untrimmed, the worst offset is 5.3 mV at tt and 5.5 mV at
ff_cold. Each state's step errors at 100 kHz, 1 MHz and 10 MHz agree within 0.026 dB at tt and
0.031 dB everywhere. At 10 MHz Re(Zcm) lies between 0.28 and 0.46 Ohm and abs(Zcm) is at most
3.26 Ohm, in both ranges, at every corner and crossing. The buffer loop crosses over at 69 MHz
(fast) and 20 MHz (low-power) at tt. After a code change the output deviates from its settled
waveform by at most 146 mV at tt and 199 mV at ff_cold (glitch_mv of main, at the change from
state 3 to 4). The supply figures at the crossings are printed, not judged: the specification
states supply current at tt.

`make mc` ran 200 dies of steps at ss_hot and of offset at ff_hot, the worst corners of that run,
outside CI, on the schematic: every die meets both rows. The worst dies read 0.129 dB (step error,
sample 186) and 1.21 mV (offset, sample 154); the design notes give the spread.

Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which CI
prints. Every operating point still starts in dynamic gmin stepping (review finding D7, pending
row convergence_d7).

## Layout

`make layout` runs layout/att_core.tcl in Magic and writes build/layout/att_core.gds, which is not
committed. The script draws the whole attenuator from the kit's device generators: 430 resistor
units of 2 kOhm in 11 rows of 40 with a ring of dummies, each bit's rows in mirror about the
middle row, and below them one row of the series and shunt switches, gate resistors, inverters,
trim switches and MIM capacitors, joined to the array through a channel of metal4 tracks. The
shunt switches return into a metal4 cm strap. signoff/att_core.toml judges the drawn cell: drc
(KLayout and Magic), lvs, extraction, its own row on att_core alone (step error between 1 kOhm
ports at 10 MHz) and a planted layout fault (one resistor unit joined to the wrong net, which lvs
must refuse). signoff/maat_ladder.toml and signoff/crossings.toml simulate the extracted
attenuator in every bench. doc/att_core_layout.png shows the cell (`make layout-png` renders it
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

The tools come with the chip image (ngspice, xschem, Magic, signoff, tclsh and the sky130A kit under
`$PDK_ROOT`). On a fresh machine:

```
make main       # netlists from xschem, att_core drawn and extracted, then the main bench at the typical corner
.ci/run         # installs what CI needs, then make test: netlists, layout, extraction, synthesis check, unit tests, signoff run
```

`make test` is the test command. On a clean clone with an empty HOME and nothing else running,
`.ci/run` took 19 min 45 s and 151.5 CPU minutes (user plus system, `/usr/bin/time -v`) on 8 cores
at commit 4caf5c0, 21 min 50 s and 167.8 CPU minutes at commit db60824, 19 min 25 s and 147.8
CPU minutes at commit fc161cf (the drawn array and signoff/att_core.toml), and 20 min 8 s and
153.2 CPU minutes at commit 9067dc6 (only README text follows), all on 2026-12-24. In the last run
signoff/crossings.toml ended SIGNOFF PASS, signoff/att_core.toml SIGNOFF OPEN (drc passed, with
lvs, pex and its row open) and signoff/maat_ladder.toml SIGNOFF OPEN, with the model, logic and
flow rows open. At 168 CPU minutes a 2-core machine needs about 84 minutes, within CI's
120-minute limit. `make synth` rewrites the attenuator synthesis output, which is committed and
must equal a fresh run.

| path | contents |
|---|---|
| cells/ | xschem leaves (att_core, buffer, cmdrv, bias, osdac) and the SPICE top level with its loop points |
| benches/ | ngspice decks, one for each group of rows, and the shared harness |
| layout/ | Magic script that draws att_core from the kit's device generators, its flat extraction and the script that readies that netlist for the benches |
| synth/ | attenuator synthesis script, its input and its generated output |
| tests/ | tcltest suites of the synthesis script, the att_core netlist comparison and the extraction script; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (maat_ladder.toml, att_core.toml for the drawn attenuator), corners where passives move against transistors (crossings.toml), locked limits and the pending list |
| doc/ | design review table and design notes |

`make mc` runs 200 dies of steps and offset at their worst corners (outside CI, about three hours on
8 cores).
