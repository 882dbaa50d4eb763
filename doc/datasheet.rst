maat-ladder datasheet
=====================

maat-ladder is the baseband step-gain block of one I or Q path of a direct-conversion receiver in
SKY130. A 4-bit two-state attenuator (0 to 15 dB in 1 dB steps, Z0 = 1 kOhm) is followed by a
non-inverting class-AB buffer with a gain of 16/7, which drives the ADC with 1.0 Vpp centred at
0.9 V into 2 pF. A class-AB flipped voltage follower holds the common-mode node to which every
shunt arm and the termination return, and the preceding stage takes its common mode from the same
node. The attenuation, range and trim codes are loaded into registers (ladder_ctrl), which pass
every change of attenuation through the OR of the old and the new code. Each bit is one
series/shunt cell of res_high_po units and nfet_01v8_lvt switches, with gate resistors that give
both switches of a bit one time constant.

Every figure below names the run that made it and says what it was simulated on: the whole
transistor circuit with att_core as the capacitance-only extraction of its drawn layout and the
buffer, cm driver, offset DAC, bias and ladder_ctrl from their schematics or synthesised netlist
("att_core C-only"), att_core alone on the RC extraction of its drawn layout ("att_core RC"), the
Verilog-A model ("model"), the register-level logic ("RTL") or the routed standard cells ("routed
cells"). Unless a figure names another, the run is the clean-clone CI run of 2026-12-25 on commit
f32ad9d (``signoff run`` on every configuration), with the third drawing of att_core.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - in
     - input
     - preceding stage's output, ahead of the on-chip 1 kOhm source resistor
   * - cm
     - output
     - common-mode node, 0.39 V at vocm = 0.9 V, for the preceding stage
   * - out
     - output
     - ADC input, 1.0 Vpp full scale centred at vocm, 2 pF
   * - vocm
     - input
     - ADC common-mode reference, 0.9 V
   * - ibias
     - input
     - 10 uA bias current, sunk by a diode nfet
   * - clk
     - input
     - register clock, 10 ns period
   * - rst_n
     - input
     - asynchronous reset, active low
   * - ld
     - input
     - loads the codes on the rising clk edge
   * - a3..a0
     - input
     - attenuation, 8, 4, 2 and 1 dB, 1 = attenuate
   * - lp
     - input
     - 1 = low-power range
   * - tos4..tos0
     - input
     - offset trim, offset binary, 16 = no correction, about 0.47 mV a step, referred to the buffer input
   * - t82..t80
     - input
     - 8 dB bit trim, 4 = nominal, 0.05 dB a step

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - bias current
     - 10 uA into ibias
   * - vocm
     - 0.9 V through at most 10 Ohm
   * - preceding stage
     - 0.5 Vpp at the attenuator for full scale, from 1.0 Vpp behind the on-chip 1 kOhm; its common mode follows cm, so no dc flows in the shunt arms
   * - ADC load
     - 2 pF on out
   * - code inputs
     - CMOS levels from vdd, changing at least 0.5 ns and at most 2.5 ns after a rising clk edge

At full scale the preceding stage swings its own output from about -0.09 V to 0.89 V, because
its common mode is cm (0.39 V). The pin ``in`` meets only poly resistors, so the IP accepts the
negative excursion; the preceding stage must be designed for it.

Control
-------

ladder_ctrl registers a, lp, tos and t8 on the rising clk edge while ld is high, so every bit of a
load changes on one edge. When the load changes a, the registers first apply a OR the new code
for two clocks and then the new code, so a transition never passes through less attenuation than
either end. Two clocks (20 ns) cover five time constants of the slowest gate network, about
2.5 ns at ss_cold. lp, tos and t8 change on the load edge itself.

A load needs the load edge and at least two more rising clk edges, the second of which applies
the new code. Between loads the clock can be stopped, which keeps clock spurs out of the baseband
while the gain holds. The main bench clocks in bursts of two edges before each load edge and four
after it. A load of another code during the hold restarts the hold from the current code. rst_n low gives a = 15, lp = 1, tos = 16
and t8 = 4 at once (the highest attenuation in the low-power range, with both trims at their
middle). rst_n is asynchronous when it falls and must be released in step with clk, because
ladder_ctrl has no reset synchroniser. The flow times its release as a synchronous input.

.. list-table::
   :header-rows: 1

   * - register
     - width
     - reset
     - changes
   * - a
     - 4
     - 15
     - a OR new for two clocks, then new
   * - lp
     - 1
     - 1
     - on the load edge
   * - tos
     - 5
     - 16
     - on the load edge
   * - t8
     - 3
     - 4
     - on the load edge

Trim procedure
--------------

Both codes are found for each die at 27 C and 1.8 V and held at every supply and temperature.

1. With tos at 16, the 8 dB trim takes the code with the least worst step error over states 8
   to 15 at 10 MHz, walking from code 4 one code at a time while that figure falls.
2. The offset trim is a 5-step binary search on the mean of out - vocm with no signal, in both
   ranges, followed by a comparison of the neighbouring codes by the worse range, so one held
   code serves both ranges.

Results
-------

Each cell gives the worst value at the corner (over 20 fixed-seed dies where the row has them)
and, in parentheses, its margin to the limit. The corners are the specification's typical corner
and the hull of 1.62 to 1.98 V and -40 to 85 C. Every row is met but the stretch noise row. The
supply rows are judged at tt alone, as the specification states them. The rows not named by the
specification (step_error_100k, offset_fast_spread, offset_lp_spread, full_scale and
model_phase) are the project's own. The common-mode driver's margin is the least over the 16
states, because each state hangs its own shunt arms on cm, and it falls in state 15, where every
shunt arm is on, at every corner.

The offset rows (offset, offset_fast_spread, offset_lp_spread) and the untrimmed offsets under
Untrimmed figures are referred to the buffer input (out - vocm divided by 16/7).

att_core's own row, the step error between 1 kOhm ports at 10 MHz with the 8 dB trim at code 4,
is judged on the RC extraction of the cell alone (signoff/att_core.toml): 0.131 dB at tt, 0.134 dB
at ss_cold, 0.136 dB at ss_hot, 0.130 dB at ff_cold and 0.128 dB at ff_hot, against 0.3 dB (att_core
RC, same run).

.. include:: rows_table.rst

bandwidth_lp is a small-signal figure. In the low-power range the buffer slews at full scale: a
full-scale output at 10 MHz compresses by several dB and fails the step accuracy, and full scale in
that range is characterised at 1 MHz (thd_lp). Full-scale signals well above 1 MHz belong in the
fast range.

At the corners where the passives move against the transistors (signoff/crossings.toml, nominal
die, same run) the thinnest margins are bandwidth_fast at 50.8 MHz (ff_hot_highrc, state 15),
thd_fast at -54.0 dBc (ff_hot_lowv) and pm_buffer_fast at 61.0 deg (ss_cold_lowrc). Their supply
current is printed at the two fast and hot crossings and not judged: the low-power range draws
0.84 mA at ff_hot_lowv and 0.89 mA at ff_hot_highrc, above the 0.8 mA that the specification
states at tt.

Untrimmed figures
-----------------

The same run printed the figures before trim for every die. The trims are found at 27 C and
1.8 V, so at the other corners a held code can leave a die worse than its untrimmed figure: 14 of
the 100 dies are, all by at most 0.0012 dB but three dies at ss_hot (0.008, 0.014 and 0.039 dB).

.. list-table::
   :header-rows: 1

   * - figure (worst of 20 dies)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - step error at 10 MHz, untrimmed
     - 0.121 dB
     - 0.124 dB
     - 0.117 dB
     - 0.146 dB
     - 0.120 dB
   * - step error at 10 MHz, trimmed
     - 0.117 dB
     - 0.124 dB
     - 0.117 dB
     - 0.121 dB
     - 0.109 dB
   * - offset, untrimmed
     - 3.42 mV
     - 3.57 mV
     - 3.23 mV
     - 3.79 mV
     - 3.53 mV

Glitch
------

main counts through the 16 states at 1 MHz full scale, loading each state through ladder_ctrl,
and prints the worst deviation of the output from its settled waveform in the 100 ns after each
load (the settled waveform being the same instants one signal period later). In the run named
above it was 97.4 mV at tt, 94.6 mV at ss_cold, 74.6 mV at ss_hot, 157.2 mV at ff_cold and
113.2 mV at ff_hot. No row of the specification
judges it. The ADC should not sample in the 100 ns after a load.

Noise
-----

Output noise from 1 kHz to 50 MHz in the fast range, 0 dB state, is an estimate from .noise on
the analog path with the registers static: 217 uVrms at tt and 180 to 255 uVrms over the
corners (run named above), against the stretch goal of 150 uVrms, which is not met. The fold
current sources of the buffer and the cm driver dominate. The clocked registers are not in this
estimate; ngspice has no periodic noise analysis, and the clock can be stopped between loads.

Current and area
----------------

Supply current at tt in the run named above, with 1.0 Vpp at 1 MHz in the 0 dB state and the
clock running at 100 MHz, is 1.61 mA in the fast range and 0.74 mA in the low-power range.

att_core, as drawn (layout/att_core.tcl, third drawing), measures 39,444 um2. ladder_ctrl, placed and routed by
the stock flow in the flow bench of the run named above, has 1,230 um2 of standard cells in an
80 um by 80 um block. The buffer, cm driver, offset DAC and
bias are not drawn yet, so the area of the whole IP is not known.

Model
-----

maat_ladder.va (OpenVAF) stands for the analog path from its pins. It reads a3..a0 and lp
against vdd/2. Each state of each range has its own low-frequency gain and its attenuator's pole
and zero, followed by the range's buffer pole pair and zero, and its own input conductance and
capacitance at ``in``. The output sits at the buffer's gain times cm's regulated level plus the range's
offset, follows a static curve with second- and third-order terms and is limited to the range of
the buffer's dc transfer. Each range has an output noise density with a flicker corner and a
supply current. cm is held at its regulated level through a small resistance. Every parameter
comes from block simulations that the model bench makes at the corner (the design notes give the
equations and the fit). The model does not read the trim pins, which it represents at their
middle codes. It changes range and code at once and has no power-down, and its static curve is
cleaner than the transistors at 1 MHz (see Long records below). These parts stand in the pending
list.

The model bench compares gain and phase with the whole transistor circuit (att_core C-only)
at 10 MHz in every state of both ranges. `make sweeps` runs the model bench at each corner and
sweeps all 16 states in both ranges from 10 kHz to 200 MHz on the model (build/sweeps/sweeps.csv,
each state's pole and zero in build/sweeps/poles.txt). The table below is from that run on the
tree of commit c062118 (2026-12-25, first drawing of att_core). The -3 dB frequencies (from the
least to the most over the states) and the gains at 10 kHz, from the preceding stage's source to out, are model figures. The
transistors' least -3 dB frequency comes from the ac bench on the same tree. The last two columns
are the model bench's worst differences from the transistors over the states of both ranges.

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - -3 dB frequency, model
     - least -3 dB frequency, transistors
     - state 0
     - state 15
     - gain, model against transistors
     - phase, model against transistors
   * - tt
     - fast
     - 64.3 to 76.2 MHz
     - 66.2 MHz
     - 0.002 dB
     - -15.012 dB
     - 0.0027 dB
     - 0.062 deg
   * - tt
     - low-power
     - 26.7 to 27.9 MHz
     - 27.4 MHz
     - -0.005 dB
     - -15.019 dB
     - 0.0027 dB
     - 0.062 deg
   * - ss_cold
     - fast
     - 66.1 to 79.4 MHz
     - 68.5 MHz
     - 0.021 dB
     - -14.992 dB
     - 0.0021 dB
     - 0.073 deg
   * - ss_cold
     - low-power
     - 27.1 to 28.7 MHz
     - 27.7 MHz
     - 0.015 dB
     - -14.998 dB
     - 0.0021 dB
     - 0.073 deg
   * - ss_hot
     - fast
     - 57.6 to 65.1 MHz
     - 60.0 MHz
     - -0.047 dB
     - -14.986 dB
     - 0.0087 dB
     - 0.176 deg
   * - ss_hot
     - low-power
     - 23.3 to 23.9 MHz
     - 24.0 MHz
     - -0.055 dB
     - -14.994 dB
     - 0.0087 dB
     - 0.176 deg
   * - ff_cold
     - fast
     - 70.9 to 90.3 MHz
     - 71.1 MHz
     - 0.031 dB
     - -15.018 dB
     - 0.0019 dB
     - 0.071 deg
   * - ff_cold
     - low-power
     - 28.2 to 30.0 MHz
     - 29.0 MHz
     - 0.025 dB
     - -15.024 dB
     - 0.0019 dB
     - 0.071 deg
   * - ff_hot
     - fast
     - 63.6 to 76.4 MHz
     - 65.4 MHz
     - -0.032 dB
     - -15.043 dB
     - 0.0032 dB
     - 0.072 deg
   * - ff_hot
     - low-power
     - 24.3 to 25.2 MHz
     - 25.2 MHz
     - -0.054 dB
     - -15.066 dB
     - 0.0032 dB
     - 0.072 deg

Both fits pass through the blocks' responses at 10 MHz, so the model holds the transistors to
0.009 dB and 0.18 degrees there. Above 10 MHz each state's pole and zero are an extrapolation of
that one point, and the buffer's zero is set by its magnitude at half its own -3 dB frequency.
The model's least -3 dB frequency lies 0.2 to 2.4 MHz below the transistors' in the fast range and
0.4 to 0.9 MHz below in the low-power range. State by state at tt, the fast range's model reads
from 2.8 MHz below to 6.6 MHz above the ac bench, the most in state 15 (75.8 against 69.2 MHz),
because the attenuator of the highest states falls faster above 50 MHz than its pole and zero.

Each state's attenuator at tt, fast range, is given below. The low-power range's poles agree within
0.1 MHz. A negative zero lies in the right half-plane. The buffer has its pole pair at 85.2 MHz with q = 0.691
and a zero at 155.1 MHz (fast), and 35.0 MHz with q = 0.599 and a zero at 281.4 MHz (low-power).

.. list-table::
   :header-rows: 1

   * - state
     - gain at 10 kHz
     - attenuator pole
     - attenuator zero
   * - 0
     - 0.002 dB
     - 76.5 MHz
     - 613.6 MHz
   * - 1
     - -1.056 dB
     - 78.8 MHz
     - 821.7 MHz
   * - 2
     - -2.054 dB
     - 84.4 MHz
     - 824.7 MHz
   * - 3
     - -2.941 dB
     - 86.3 MHz
     - 1160.3 MHz
   * - 4
     - -3.991 dB
     - 88.0 MHz
     - 12025.3 MHz
   * - 5
     - -5.036 dB
     - 88.3 MHz
     - -2224.4 MHz
   * - 6
     - -5.977 dB
     - 95.1 MHz
     - -3865.4 MHz
   * - 7
     - -6.954 dB
     - 95.2 MHz
     - -1341.6 MHz
   * - 8
     - -7.975 dB
     - 96.8 MHz
     - -885.8 MHz
   * - 9
     - -9.047 dB
     - 96.9 MHz
     - -688.0 MHz
   * - 10
     - -9.985 dB
     - 98.3 MHz
     - -656.8 MHz
   * - 11
     - -11.029 dB
     - 98.2 MHz
     - -562.2 MHz
   * - 12
     - -11.974 dB
     - 109.9 MHz
     - -536.2 MHz
   * - 13
     - -13.025 dB
     - 107.5 MHz
     - -454.6 MHz
   * - 14
     - -13.972 dB
     - 110.6 MHz
     - -463.7 MHz
   * - 15
     - -15.012 dB
     - 108.1 MHz
     - -420.0 MHz

Noise on the model against the transistors at tt, in the same run, state 0, is 206.3 and
205.6 uVrms (fast) and 239.1 and 239.0 uVrms (low-power) from 1 kHz to 50 MHz, with white
densities of 31.9 and 44.6 nV/rtHz at the pair's input and flicker corners of 168 and 95 kHz. The supply current is the analog path's quiescent current, 1.569 mA and 0.697 mA, with no
signal and no clock.

Long records
------------

`make spectrum` and `make two-tone` run the model bench at tt for the parameters and the thd bench
at tt for the transistors' THD, and then simulate the model in the 0 dB state with 65,536 samples
over 1009 us after 2 us of settling (coherent, no window). The figures below are from those
targets on the tree of commit c062118 (2026-12-25, first drawing of att_core), model figures except the transistors' THD.

.. list-table::
   :header-rows: 1

   * - record at tt, 0 dB state
     - fast
     - low-power
   * - THD, model, 1.0 Vpp at 1 MHz
     - -74.4 dBc
     - -75.2 dBc
   * - HD2 and HD3, model
     - -74.4 and -91.7 dBc
     - -75.6 and -86.7 dBc
   * - SFDR, model (at 2 MHz)
     - 74.4 dB
     - 75.6 dB
   * - THD, transistors (thd bench)
     - -62.2 dBc
     - -63.7 dBc
   * - IM3, model, 0.5 Vpp at 0.9881 and 1.0119 MHz each
     - -94.2 dBc
     - -89.2 dBc

The model is about 12 dB cleaner than the transistors, because its static curve comes from the
buffer's dc transfer, which does not carry the attenuator switches, the buffer's loop gain at
1 MHz or the ripple on cm. Long linearity records on the model understate the distortion by that
much.

Plots
-----

`make plots` draws them with doc/plots.py from the run named above (build/signoff/maat_ladder of
the clean clone), the sweeps and `make mc-offset`. The gain plot alone is drawn with
``doc/plots.py --only gain_states --sweeps build/sweeps/sweeps.csv``. The layout plot comes from
`make layout-png`.

.. figure:: gain_states.png

   Gain of the 16 states from the preceding stage's source to out at tt, and each state against its
   own gain at 10 kHz, model (make sweeps on the tree of commit c062118, first drawing
   of att_core).

.. figure:: step_error.png

   Step error after trim by state at 10 MHz and 100 kHz, 20 dies at tt, att_core C-only
   (steps bench of the run named above).

.. figure:: buffer_loop.png

   Loop gain and phase of the buffer at tt by a Tian probe, each range in its state of least
   margin (state 15 fast, state 0 low-power), att_core C-only (stability bench of the run named
   above).

.. figure:: thd_spectrum.png

   Harmonics at 1.0 Vpp, 1 MHz, 0 dB state at tt, att_core C-only (thd bench of the run named
   above).

.. figure:: offset_histogram.png

   Offset after trim of 200 dies at ff_hot, att_core C-only (make mc-offset on the tree of
   commit 2e138ff, first drawing of att_core).

.. figure:: att_core_layout.png

   att_core as drawn by layout/att_core.tcl, third drawing.
