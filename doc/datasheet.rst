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

Every figure below names the run that made it and says where it comes from: the transistor
circuit with att_core extracted from its drawn layout (capacitance only) and the buffer, cm driver,
offset DAC, bias and ladder_ctrl from their schematics or synthesised netlist ("att_core
extracted"), the Verilog-A model ("model"), the register-level logic ("RTL") or the routed
standard cells ("routed cells"). The whole run is the clean-clone CI run of 2026-12-24 on commit
2e138ff (``signoff run`` on every configuration).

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
     - offset trim, offset binary, 16 = no correction, about 0.47 mV a step at the input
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
specification (step_error_100k, offset_fast_spread, offset_lp_spread and full_scale) are the
project's own.

.. include:: rows_table.rst

At the corners where the passives move against the transistors (signoff/crossings.toml, nominal
die, same run) the thinnest margins are bandwidth_fast at 51.1 MHz (ff_hot_highrc), thd_fast at
-54.1 dBc (ff_hot_lowv) and pm_buffer_fast at 61.1 deg (ss_cold_lowrc). Their supply current is
printed and not judged: the low-power range draws 0.84 mA at ff_hot_lowv and 0.89 mA at
ff_hot_highrc, above the 0.8 mA that the specification states at tt.

Untrimmed figures
-----------------

The same run printed the figures before trim for every die. The trims are found at 27 C and
1.8 V, so at the other corners a held code can leave a die slightly worse than its untrimmed
figure: 17 of the 100 dies are, all by at most 0.0014 dB but two dies at ff_cold (0.0095 and
0.012 dB).

.. list-table::
   :header-rows: 1

   * - figure (worst of 20 dies)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - step error at 10 MHz, untrimmed
     - 0.108 dB
     - 0.116 dB
     - 0.164 dB
     - 0.112 dB
     - 0.100 dB
   * - step error at 10 MHz, trimmed
     - 0.110 dB
     - 0.117 dB
     - 0.126 dB
     - 0.113 dB
     - 0.101 dB
   * - offset, untrimmed
     - 3.96 mV
     - 3.95 mV
     - 3.93 mV
     - 4.16 mV
     - 4.10 mV

Glitch
------

main counts through the 16 states at 1 MHz full scale, loading each state through ladder_ctrl,
and prints the worst deviation of the output from its settled waveform in the 100 ns after each
load (the settled waveform being the same instants one signal period later). In the run named
above it was 97.7 mV at tt, 97.3 mV at ss_cold and 75.3 mV at ss_hot (at the change from state 3
to state 4, which passes through state 7), and 152.1 mV at ff_cold and 109.1 mV at ff_hot (at the
change from state 7 to state 8, which passes through state 15). No row of the specification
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

att_core, as drawn (layout/att_core.tcl), measures 83,524 um2. ladder_ctrl, placed and routed by
the stock flow in the flow bench of the run named above, has 1,230 um2 of standard cells in an
80 um by 80 um block. The buffer, cm driver, offset DAC and
bias are not drawn yet, so the area of the whole IP is not known.

Model
-----

maat_ladder.va (OpenVAF) stands for the analog path from its pins. It reads a3..a0 and lp
against vdd/2, gives each state and range its gain from v(in, cm) to out, puts a pole pair on
each range, holds cm at a fraction of vocm through a small resistance, sets the output level from
cm, the buffer's gain and the offset, and loads ``in`` with the attenuator's input resistance. Its
parameters come from block simulations at each corner (model bench). The model carries no
state-to-state phase and no dependence on the trim pins, which it represents at their middle
codes.

`make sweeps` fits the model at each corner with the model bench and sweeps all 16 states in both
ranges from 10 kHz to 200 MHz (build/sweeps/sweeps.csv). The table below is its summary from the
run on the tree of commit 2e138ff (2026-12-24), model figures throughout. Every state of a range
shares the pole pair, so its -3 dB frequency is one figure; the gains are taken at 10 kHz, from
the preceding stage's source to out. The last column is the model bench's worst difference from
the transistors at 10 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - -3 dB frequency
     - state 0
     - state 15
     - model against transistors
   * - tt
     - fast
     - 66.9 MHz
     - 0.005 dB
     - -14.984 dB
     - 0.038 dB
   * - tt
     - low-power
     - 27.4 MHz
     - -0.002 dB
     - -14.991 dB
     - 0.038 dB
   * - ss_cold
     - fast
     - 69.4 MHz
     - 0.024 dB
     - -14.966 dB
     - 0.043 dB
   * - ss_cold
     - low-power
     - 27.8 MHz
     - 0.018 dB
     - -14.973 dB
     - 0.043 dB
   * - ss_hot
     - fast
     - 60.8 MHz
     - -0.044 dB
     - -14.953 dB
     - 0.049 dB
   * - ss_hot
     - low-power
     - 24.0 MHz
     - -0.052 dB
     - -14.961 dB
     - 0.049 dB
   * - ff_cold
     - fast
     - 71.7 MHz
     - 0.034 dB
     - -14.994 dB
     - 0.043 dB
   * - ff_cold
     - low-power
     - 29.0 MHz
     - 0.028 dB
     - -15.000 dB
     - 0.043 dB
   * - ff_hot
     - fast
     - 65.8 MHz
     - -0.030 dB
     - -15.012 dB
     - 0.047 dB
   * - ff_hot
     - low-power
     - 25.2 MHz
     - -0.052 dB
     - -15.035 dB
     - 0.047 dB

The transistor circuit's least bandwidth over the states in the run named above (ac bench) is
66.2 MHz and 27.4 MHz at tt and 60.0 MHz and 24.0 MHz at ss_hot, close to the model's.

Plots
-----

`make plots` draws them with doc/plots.py from the run named above (build/signoff/maat_ladder of
the clean clone), the sweeps and `make mc-offset`. The layout plot comes from `make layout-png`.

.. figure:: gain_states.png

   Gain of the 16 states from the preceding stage's source to out at tt, model (make sweeps).

.. figure:: step_error.png

   Step error after trim by state at 10 MHz and 100 kHz, 20 dies at tt, att_core extracted
   (steps bench of the run named above).

.. figure:: buffer_loop.png

   Loop gain and phase of the buffer at tt by a Tian probe, att_core extracted (stability bench
   of the run named above).

.. figure:: thd_spectrum.png

   Harmonics at 1.0 Vpp, 1 MHz, 0 dB state at tt, att_core extracted (thd bench of the run named
   above).

.. figure:: offset_histogram.png

   Offset after trim of 200 dies at ff_hot, att_core extracted (make mc-offset on the tree of
   commit 2e138ff).

.. figure:: att_core_layout.png

   att_core as drawn by layout/att_core.tcl.
