Design notes
============

Each entry is a failure met while designing, with its cause and the fix that the design carries.
Figures are from the schematic in ngspice, through ``signoff sim`` on the bench named or a one-off
variant of it, unless a whole run is named.

Buffer gain
-----------

The 0 dB state loses 1.15 dB from the preceding stage's source to the termination, not the
0.83 dB of an ideal matched ladder, because the preceding stage's 50 Ohm and the switch
resistances add to the path. A gain of 2.2 then left the output short of 1.0 Vpp. Rf and Rg are
9 and 7 segments of the same unit, so the gain is 16/7 (2.2857) and cm sits at 0.9 V x 7/16,
0.394 V.

Resistor units
--------------

Units of 600 Ohm (w = 1.41 um) showed 2.4 % sigma in a mismatch run, far above the step budget.
Every resistor of att_core is now built from 2 kOhm units of w = 1.41 um and l = 7.48 um, in
series and in parallel, and the buffer's Rf and Rg from 2.4 kOhm units (l = 9.214 um), 9 and 7
segments of 6 units in parallel. Low-value arms need many units in parallel: each series arm of the
1 dB bit is 32 units in parallel, of the 2 dB bit 43. The ladder, its trim and its two ports use
400 units (synthesis output).

Model bins
----------

Several geometries stopped ngspice with a fatal bin error (nfet_01v8 at l = 1 um, w = 4 um, nf = 2,
and pfet_01v8 at l = 4 um, w = 1 um), because the kit's bins are selected by the total width.
Mirrors now use identical single-finger devices repeated as instances, or geometries that a
simulation has shown to load.

Offset DAC reference
--------------------

A DAC whose replica was forced to vocm had no headroom for its output devices at ss with
1.62 V. The osdac OTA forces v(cm) across its poly replica instead. Because cm is regulated to
vocm x Rg / (Rf + Rg), the unit current still tracks vocm and the resistor corner, and the offset
bench measures a step of 0.46 to 0.48 mV at every corner.

Preceding stage at power-up
---------------------------

The thd bench first read -38 dBc. The bench started with the supply at its final value while the
preceding stage's sense filter (below 1 kHz) started at 0 V, so the port sat far below cm and the
buffer input clipped. The preceding-stage model now tracks v(cm) quickly until ``tlock`` and
slowly after it, and the supply-ramp benches set ``tlock`` after the ramp.

With a tracking conductance of 1 mS the lock still lagged cm by 44 mV at ``tlock`` = 4 us, so
the dc at the output differed by state (0.856 V at 0 dB in the main bench). The conductance is now
20 mS (50 ns), and the output sits at 0.900 V in every state.

Bandwidth of the fast range
---------------------------

The first buffer gave 46.0 MHz at ss_hot in state 0 against the specification's 50 MHz. The
attenuator alone (v(term) over v(port)) gave 65 MHz there, mostly because the gates of the two
720 um series switches sit at ac ground behind 1 kOhm gate resistors, and the buffer alone gave
68 MHz.

Gate resistors of 8 kOhm on the series switches (and the shunt switches scaled to the same RC)
raised the attenuator alone to 105 MHz, but the gate RC corner then fell near 15 MHz and cost
0.27 dB of gain at 10 MHz in state 0, which the steps are measured at. The 1 kOhm gate resistors
were kept.

The buffer's pmos mirror (l = 1 um, w = 20 um) put a pole near the crossover. It now has
l = 0.5 um, and the Miller capacitors went from 15 um to 12.5 um square. The width of 24 um
puts the mirror's vsg near that of the output pfet, because with w = 10 um the mirror's two vds
differed by 0.12 V and the fast range had 1.26 mV of systematic offset. The worst bandwidth rose
to 52.7 MHz (ss_cold) and the least buffer phase margin is 57.2 degrees (ff_cold). These were the
first cut's figures; the series switches and the buffer have since been resized (see "Flat steps
over the band" and "Bandwidth and phase margin at the crossings").

Offset after a range change
---------------------------

With the offset code searched in the fast range alone, the whole run on commit f5b28b5 gave 2.18 mV
at ff_hot (sample 5) in the low-power range, against the specification's 2 mV. The offset moves by
0.4 to 1.1 mV between ranges without mismatch and by up to 1.9 mV with it. A 1 mV shift of the
threshold of each device, one at a time, gave its weight in each range. The fold current sources of
the fast range (Msl1, Msr1) weigh about 0.9 in fast and nothing in low-power, and those always on
(Msl0, Msr0) weigh 0.4 in fast and 1.1 in low-power, because the pair's gm falls more than theirs.
Longer current sources (l = 4 um) cut these weights by about a quarter but took 0.025 V from the
low-power cascode's margin at ff_hot and moved the worst sample by 0.07 mV only, so they were not
kept. The search now runs on the mean of both ranges' residues and then keeps the neighbouring code
with the smaller worse range. The range change then costs half its size in each range, and the worst
of 20 samples at ff_hot fell to 1.24 mV. The whole run on commit 1b0892d gives 1.76 mV at worst
(ss_cold, sample 5). The fold current sources were later made one device a side for both ranges
(see "Offset weight of the fold current sources").


Figures named "the whole run" below come from ``signoff run signoff/maat_ladder.toml`` and
``signoff run signoff/crossings.toml`` of 2026-12-24 on commit 3830266, on the schematic, with 20
fixed-seed dies at each locked corner where a row has samples.

8 dB trim criterion
-------------------

The first cut took the 8 dB trim code with the least state 8 error. In a 100-die run that left the
trimmed worst state above the untrimmed one in 46 dies, because the code that zeroes state 8
pushes states 9 to 15, which carry the 1, 2 and 4 dB bits' own errors, further out. A criterion over
all 16 states ties wherever the worst state lies below 8, where the code has no effect. The code is
now the one with the least worst step error over states 8 to 15 at 10 MHz, found at 27 C and
1.8 V. The search starts at code 4 and walks one code at a time in the direction that lowers the
score, and steps prints every score it measured (for example, tt sample 6: code 4 0.0709 dB,
code 3 0.1153, code 5 0.0614, code 6 0.1105, kept 5). The synthesis script picks its nominal code
the same way, and its test holds a known case where the criterion chooses code 3, not 4.

In the whole run the trimmed worst is no larger than the untrimmed worst in any of the 100 dies;
at tt the code moved in one die (sample 6, 0.0825 dB to 0.0823 dB) and stayed at 4 in the others.

The search first moved the pins inside a ``foreach`` over vectors, and an ``ac`` analysis inside
the loop changed the current plot, so the loop read its codes from the new plot. The walk now keeps
the codes in shell variables.

Flat steps over the band
------------------------

The first cut's synthesis carried offsets measured at 10 MHz, so the steps were exact there and
erred by up to 0.19 dB at 100 kHz. Its 720 um series switches also spread the phase at 10 MHz by
6.6 to 8.1 degrees, because state 0, with both series switches on, carries their gate capacitance
in the signal path.

- The series switches of the 4 and 8 dB bits are 320 um (nf = 64), 2.65 Ohm at tt from an
  operating point. An earlier step used 240 um (3.5 Ohm); 320 um was taken for more THD margin at
  ss_hot, where thd_fast reads -54.8 dBc in the whole run.
- The synthesis fits the ladder to low-frequency values, with each switch's resistance taken from
  an operating point at tt, and quantises to the unit. Its worst step error is 0.058 dB (state 1).
- A MIM capacitor across each shunt arm (Cc1 0.35 pF, Cc2 0.60 pF, Cc4 0.52 pF, Cc8 0.98 pF) gives
  each bit's attenuating state the same loss from 100 kHz to 10 MHz as its through state, which
  loses gain to the series switches' capacitance. The values were tuned in signoff's simulator mode
  (``ngbehavior=hsa``), which reads the switch resistances 2.3% lower than the default mode; the
  difference moves no step by more than 0.003 dB.
- Gate networks have equal time constants: 1 kOhm on each series gate, and 8, 4, 4 and 2 kOhm on the
  shunt gates of 30, 60, 60 and 120 um.

In the whole run each state's step errors at 100 kHz, 1 MHz and 10 MHz agree within 0.026 dB at
tt (worst of 20 dies, target 0.05 dB) and within 0.031 dB at every corner and crossing. The worst
step error is 0.121 dB at 10 MHz (ss_hot sample 15) and 0.106 dB at 100 kHz (ss_hot sample 16),
against the design target of 0.2 dB. The phase spread at 10 MHz is 0.59 to 1.31 degrees over the
locked corners and 1.59 degrees at worst over the crossings (ff_hot_highrc), so the stretch row is
met.

Glitch after a code change
--------------------------

The first cut's output dipped by 0.22 V for about 5 ns after a code change. The smaller series
switches inject less charge. main prints glitch_mv: 146 mV at tt, and from 100 mV (ss_hot) to
199 mV (ff_cold) over the locked corners in the whole run, each time at the change from state 3
to state 4, where the 4 dB bit attenuates and the 1 and 2 dB bits leave their attenuating state at
once. The next largest is the change to state 12 (75 mV at tt). No row of the specification judges it;
ladder_ctrl now applies a | a_in before the new code, so the change from state 3 to state 4 passes
through state 7. With the registers in the loop, main printed 97.7 mV at tt (``signoff sim``,
2026-12-24), again at the change to state 4, and 92.9 mV at the change to state 8.

Bandwidth and phase margin at the crossings
-------------------------------------------

In the first cut bandwidth_fast missed at the three high/high crossings (about 48 MHz) and
pm_buffer at ss_cold_lowrc, and the buffer's margin at the locked corners rested on a lead
capacitor across Rf that follows the resistor corner. The buffer was changed as follows.

- The fold current sources are one degenerated device a side for both ranges (next section), which
  moved a pole of the fold node above the crossover.
- A smaller input pair (250 um, l = 0.5 um) cuts the capacitance on the inverting input, and
  shorter output devices (pfet l = 0.42 um, nfet l = 0.15 um) move the output stage's own poles
  out.
- The Miller capacitors are uneven, Ccp 17 um and Ccn 11.5 um square, and the lead capacitor is
  cut to 5.5 um square, so the margin no longer rests on it.
- At ff_hot_highrc the compensation capacitors at their high corner took bandwidth_fast to
  55.3 MHz; they were reduced to the present sizes, which gave 60.5 MHz.

In the whole run the least bandwidth_fast is 67.1 MHz over the locked corners (ss_hot) and
60.5 MHz over the crossings (ff_hot_highrc), and the least buffer margin is 62.1 degrees (fast,
ss_cold) and 61.0 degrees (fast, ss_cold_lowrc). The fast range draws 1.61 mA at tt, so 1.0 mA of
the 2.6 mA limit remains unused.

A Miller capacitor ten times too small was planted first on Ccn. The loop kept 55 degrees or more,
because the n side also has a feed-forward path through the class-AB pair, so that slip is not
caught by any row and is not a useful fault. The fault planted on Ccp (tests/faults) drops
pm_buffer_fast to 29 to 42 degrees over the five corners and is caught.

Offset weight of the fold current sources
-----------------------------------------

In the first cut each range had its own fold current sources, whose weight in the offset moved
with the range (see "Offset after a range change"), and the trimmed offset reached about 2% of dies
over 2 mV at ss_cold. The fold current sources are now one device a side (Msl, Msr, l = 0.25 um)
for both ranges, with a source resistor of 3.2 kOhm of which a switch shorts all but 0.8 kOhm in
the fast range, so the drop across it (96 mV fast and 88 mV low-power, operating point at tt) and
with it the weight stay about the same in both ranges. In the whole run the
worst trimmed offset of 20 dies is 1.01 mV (ff_hot sample 8) against the design target of 1.4 mV,
and the signed offset's mean plus and minus three sigma lies between -1.05 and 0.90 mV (fast) and
-1.10 and 1.25 mV (low-power) at every corner. Untrimmed, the worst die reads 5.5 mV (ff_cold).

cm return
---------

The first cut's cm driver had separate fast-range legs, and in the low-power range Re(Zcm) at
10 MHz reached 1.76 Ohm and abs(Zcm) 10.9 Ohm (ss_hot), far from the 0.5 Ohm that the synthesis
assumes. The driver now has one bias for both ranges, so cm has the same impedance in both. Its
follower is longer (l = 0.25 um) to cut its drain conductance on the fold node, the floating nfet
of the class-AB pair idles starved so that the top source's conductance stays off the loop node,
and RC filters on the fold and sink references cut their noise. It draws 0.335 mA at tt.

In the whole run Re(Zcm) at 10 MHz lies between 0.28 and 0.41 Ohm over the locked corners and
between 0.29 and 0.46 Ohm over the crossings, in both ranges, so it moves by at most 0.22 Ohm from
the 0.5 Ohm of the synthesis (limit 0.6 Ohm). abs(Zcm) is at most 3.26 Ohm (ss_hot) and 3.26 Ohm
over the crossings (ss_hot_highrc). The drawn cm wiring that all arms share is at most 0.056 Ohm
(Layout of att_core, cm wiring), within its 0.1 Ohm share of the budget.

Stability bench wiring
----------------------

The first cut's stability bench copied the top's wiring and could drift from it. The top is now
one subcircuit, maat_ladder_loops, with the buffer and cm loop points as ports, in
cells/maat_ladder.spice; the stability bench instantiates it and breaks the loops at those ports,
and the plain top instantiates the same subcircuit with the points joined.

Common-mode loop in the attenuating states
------------------------------------------

The stability bench measured both loops in state 0, where only the termination returns to cm.
Every attenuating state also hangs its shunt arms on cm, with the attenuator's inner nodes, the
bit capacitors and the switches behind them. Run in all 16 states, the common-mode loop kept
50.1 degrees at tt and 45.5 degrees at ff_hot and ff_hot_lowv, each time in state 15, where every
shunt arm is on, against 67.3 and 61.7 degrees in state 0. The load adds a lag from about 10 MHz
up and takes the crossover from 542 to 420 MHz at tt (``signoff sim`` of the stability bench on
the tree of commit 8fd90f0). The bench now runs the common-mode loop in every state, because the
worst state moves with the corner (with a larger lead resistor, state 3 was the worst at
ff_cold), and the buffer loop, which sees a matched source in every state and moved by under
0.1 degree, in states 0, 7, 11 and 15.

The trials ran ngspice by hand on the decks that ``signoff sim`` wrote for the stability bench
(2026-12-25, tree of commit 8fd90f0), with cmdrv's subcircuit replaced in the copied netlist, all
16 states at the five locked corners and the five crossings. They gave these least margins:

- The Miller capacitor Cx at 16, 17 and 18 um square (13 before): 59.6, 63.8 and 69.1 degrees,
  in state 15 at ff_hot_lowv for 16 and 17 um and at ff_cold for 18 um. At 15 um, run in state
  15 at five corners alone, it gave 55.1 degrees (ff_hot_lowv).
- The lead resistor Rz at 3.5 and 4 um long (3 before) with Cx at 16 or 17 um: up to 66.4
  degrees at the corners that the shunt arms load, but the crossover at ff_cold rose to 0.77 to
  1.1 GHz, where state 3 fell to 52.2 to 59.7 degrees. Rz stays at 3 um.
- The loop node sink at 100 uA (50 before), which doubles the fold cascode's current and its pole
  at no cost in supply: 54.7 degrees at tt and 50.8 at ff_hot (states 0 and 15 alone), with 5 dB
  less loop gain.

Cx is now 17 um square. In those decks the least margin is 63.8 degrees (ff_hot_lowv, state 15),
and 65.4 at the crossover's highest corner, ff_cold (587 MHz). With att_core's subcircuit taken
from the RC extraction that ``signoff run signoff/att_core.toml`` wrote on the same tree, it reads
70.0 degrees at tt, 65.2 at ff_hot and 67.1 at ss_hot, and the old loop 51.1, 46.3 and 49.2. The larger capacitor lowers the loop gain at
10 MHz, so abs(Zcm) at 10 MHz rises by about 1.4 times, to at most 4.72 Ohm (ss_hot) and 4.73
Ohm (ss_hot_highrc), and Re(Zcm) to 0.31 to 0.49 Ohm, still within 0.2 Ohm of the synthesis's
0.5 Ohm. With an ideal capacitor added on the cm pin in the same decks, a load that no row
states yet, 1 pF leaves at least 56.4
degrees over the ten corners in states 0, 3 and 15 (ff_hot_lowv, state 15), and 5 pF 41.0 degrees
at ff_hot in state 15, against 38.2 and 24.9 degrees there before.

``signoff sim`` of single benches on the tree of commit 8fd90f0 and on the tree with the change
(commit 844c65d) gave: bandwidth_fast at
ff_hot_highrc from 51.19 to 50.85 MHz (state 15, whose output carries the most cm ripple for its
signal), the phase spread at tt from 1.02 to 1.13 degrees, the 10 MHz step error of the nominal
die at tt from 0.0914 to 0.0912 dB, and the output noise at ff_hot from 255.01 to 255.02 uVrms.
In the README's clean-clone run (commit f32ad9d) the common-mode loop's least margin is 64.5
degrees over the locked corners (ff_hot) and 63.8 over the crossings (ff_hot_lowv), in state 15
at each of the ten corners, and every other row holds where it held before; bandwidth_fast at
ff_hot_highrc reads 50.85 MHz. The loop is measured unloaded and in small signal, with cmdrv's
own wiring estimated, so the margin that its layout and a load on the cm pin will take is not
shown.

A deck run by hand without signoff's start-up file read 69.0 instead of 67.3 degrees in state 0
at tt, and its fold source carried 206 instead of 255 uA, because the kit's devices are read
differently without ``set ngbehavior=hsa``. Hand runs of a bench's deck must use the
``.spiceinit`` that signoff writes, as the trials above did.

Convergence
-----------

Every operating point starts in dynamic gmin stepping: 77 of them in one steps run, and the
whole circuit's takes about 1100 iterations in the fast range and 800 in the low-power range at
tt, each ``ac`` analysis repeating it. The following was tried, outside CI, on decks taken from
the steps bench.

1. More iterations for direct Newton (itl1 400 and 3000, with gmin and source stepping off): no
   convergence; the iterates wander, and nodes such as the buffer tail and fold reach 60 V after
   1000 iterations. The problem is not slow convergence.
2. A dc path or tolerance: rshunt 1e12 and 1e9, gmin 1e-10 and 1e-9, pivrel 0.1 and 1e-2,
   pivtol, abstol 1e-9, vntol 1e-3, reltol 1e-2. Each still needed gmin stepping, so no node
   floats, and the simulator mode is not the cause.
3. Nodesets on every loop node of the buffer and the cm driver: direct in 17 to 20 iterations at
   tt, 1.8 V, 27 C, but at only 8 of 45 points of process, temperature and supply. Nodesets on
   ground-referenced nodes only did about as well.
4. Blocks alone. The cm driver alone needs 606 iterations; with its floating class-AB pair replaced
   by 50 kOhm it converges directly in 27. The buffer alone in its closed loop needs 725; open, it
   converges directly in 28. Shorting the cascodes, tying the pair's bulk to the tail, replacing the
   class-AB pair by 20 kOhm or the output stage by ideal sources left it in gmin stepping (228 to
   714 iterations). It converges directly only at vdd = 1.0 V. A plain two-stage Miller follower
   with the same kit models converges directly in 51 iterations.

The cause is the closed high-gain loop through the floating class-AB pairs from an all-zero start,
not a single device. Removing the class-AB pairs would cost the output swing and the current that
the rows rest on, so D7 is not mended; it stays as the pending row convergence_d7, and the steps
search was cut instead (the trim walk measures only the codes it needs), which holds CI within its
time.

With the extracted attenuator each operating point costs more (Layout of att_core, Extraction for
simulation), and three changes hold CI within its time. Each was run on single steps dies outside
signoff on 2026-12-24.

1. The whole-circuit configurations set ``noopiter``, which skips the direct Newton attempt that
   fails at every operating point. One die at ss_cold took 122 s against 134 s and printed the
   same figures.
2. They also set ``gminsteps=0``, so the operating point is found by source stepping in place of
   gmin stepping. One die at tt took 53.7 s against 88.4 s. The two solutions agree within the
   simulator's tolerance: the step error read 0.077181 against 0.077272 dB, the step error at
   100 kHz 0.098864 against 0.098856 dB and the phase spread 0.8554 against 0.8643 degrees. In
   the noise bench, whose one operating point starts cold, source stepping failed at tt, ss_cold
   and ff_cold in the CI run on commit 792a5ac, and ngspice fell back to a transient operating
   point that read 216.4 uVrms at tt against 216.8 with gmin stepping. That bench sets
   ``gminsteps=1`` again.
3. Each bench searches only the trim that it judges: steps the 8 dB trim with the offset code held
   at 16, offset the offset trim with the 8 dB code held at 4, and main both. The ladder carries no
   dc current, because the preceding stage drives ``in`` at the level of cm, so the 8 dB code
   leaves the offset alone. The offset code moves no ac gain: one die at tt read 0.077272 dB with
   code 16 and 0.077280 dB with its trimmed code 7.

The clean-clone CI run on commit 1244a0f, with the first and third change, took 25 min 25 s and
184.8 CPU minutes; the run on commit 792a5ac, with all three, took 14 min 9 s and 105.2 CPU
minutes. Every row's worst figure agreed within 0.002 dB, 0.01 MHz and 0.04 degrees, and the worst
trimmed offset within 0.002 mV, but the three-sigma bounds of the signed offset moved by up to
0.13 mV (fast range at ff_cold, -1.04 against -1.17 mV). That change was not traced to a die; an
offset search that takes a neighbouring code near a decision edge would give it.

att_core alone shows a second case. Its own bench (att_core_steps on the schematic, ideal
sources on every port, one-off ``signoff sim`` runs) solves directly at tt, ss_cold, ss_hot and ff_hot, but every one of its 16 operating points at
ff_cold starts in gmin stepping, as does tt at -40 C. Ideal drivers on the gates, more iterations,
KLU, nodesets and an offset between ``in`` and ``cm`` left it so; it went away only with both
320 um lvt series switches removed. The cause is not yet found, and the row's figures at ff_cold
are complete.

Output noise (stretch)
----------------------

Output noise reads 181 to 256 uVrms over the locked corners in the whole run (217 uVrms at tt),
against the stretch goal of 150 uVrms. A one-off .noise run on the first cut, with a summary for
each device (fast range, 0 dB, tt, outside the benches), gave 262 uVrms, of which the buffer's
fold current sources gave 156 uVrms and the cm driver's transistors 149 uVrms (noise on cm reaches
the output with the buffer's gain), the input pair 63 uVrms and all resistors together 89 uVrms.
The source degeneration of the fold current sources and the RC filters on the cm driver's
references took the figure at tt from 273 to 217 uVrms; that breakdown was not rerun on the present
design. The row stays in the pending list as a stretch row.

Monte Carlo
-----------

``make mc`` ran on 2026-12-24 on the schematic (commit 209cb89, same circuit as the whole run):
200 mismatch dies of steps at ss_hot and of offset at ff_hot, the corners with the worst trimmed
figures of the whole run, each die trimmed at 27 C and 1.8 V with its codes held at the corner.

- steps at ss_hot: 200 of 200 dies meet step_error and step_error_100k (0.3 dB). The worst die is
  sample 186, with 0.129 dB at 10 MHz and 0.111 dB at 100 kHz. Over the dies the worst step error
  at 10 MHz has mean 0.096 dB and sigma 0.013 dB (mean plus three sigma 0.136 dB), and at 100 kHz
  mean 0.082 dB and sigma 0.011 dB. The phase spread is at most 0.78 degrees and each state's
  errors at the three frequencies agree within 0.033 dB. The 8 dB code moved from 4 in 45 dies.
  In one die (sample 140) the code found at 27 C (5) reads worse at ss_hot than code 4 would
  (0.105 dB against 0.069 dB untrimmed); the criterion holds the trimmed figure no worse than the
  untrimmed one at 27 C and 1.8 V only.
- offset at ff_hot: 200 of 200 dies meet 2 mV, and none exceeds the 1.4 mV design target. The worst
  die is sample 154, with 1.21 mV (low-power range), then sample 150 with 1.12 mV. The signed
  offset's mean plus and minus three sigma lies between -0.85 and 0.74 mV (fast) and -0.46 and
  1.30 mV (low-power). Untrimmed, the worst die reads 6.7 mV (sample 146).

In the first pass, samples 20 and 21 of steps stopped at signoff's 30-minute limit, because they
ran at low priority beside a CI run; the same two dies were run again alone (``signoff sim`` with
21 samples) and their figures (0.089 and 0.100 dB) are in the counts above.

``make mc-offset`` ran again on 2026-12-24 on the extracted attenuator (the tree of commit
2e138ff, -j 6): 200 of 200 dies meet 2 mV, the worst die at 1.30 mV (sample 156, low-power
range), untrimmed at most 6.1 mV. The mean plus and minus three sigma lies between -0.83 and
0.75 mV (fast) and -0.43 and 1.27 mV (low-power).

``make mc-steps`` on the same tree ran 200 dies of steps at ss_hot: every die meets step_error and
step_error_100k. The worst die is sample 145, with 0.140 dB at 10 MHz and 0.120 dB at 100 kHz;
over the dies the worst step error at 10 MHz has mean 0.105 dB and sigma 0.013 dB (mean plus three
sigma 0.144 dB), and at 100 kHz mean 0.080 dB and sigma 0.011 dB. The phase spread is at most
0.80 degrees, each state's errors at the three frequencies agree within 0.042 dB, the 8 dB code
moved from 4 in 140 dies, and no die reads worse trimmed than untrimmed at ss_hot (untrimmed at
most 0.170 dB).

Dies after the redrawn leaves
-----------------------------

The redrawn buffer, cm driver, DAC and bias netlist the same devices in another order, so the
fixed-seed mismatch draws of the whole run fall on other devices and its 20 dies at each corner
are not the dies of the run before. Between the CI runs on commits 003eced and 2e138ff the worst
trimmed offset moved from 1.11 mV (ff_hot) to 0.97 mV (ff_cold) and the worst step error at
10 MHz from 0.127 to 0.126 dB, while every figure without mismatch (bandwidth, THD, phase margins,
the crossings) stayed the same to its printed resolution.

Crossings
---------

Each block's bench ran at the five crossings of the first cut's review in the whole run of
``signoff/crossings.toml`` (nominal die, trims found at 27 C and 1.8 V and held). Every row is met
there, so all five remain corners of that configuration, which CI runs.

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot_lowv
     - ss_cold_highv
     - ss_cold_lowrc
     - ff_hot_highrc
     - ss_hot_highrc
   * - process, vdd, temp, res/cap
     - ff 1.62 V 85 C low
     - ss 1.98 V -40 C high
     - ss 1.62 V -40 C low
     - ff 1.98 V 85 C high
     - ss 1.62 V 85 C high
   * - bandwidth_fast, MHz (at least 50)
     - 73.8
     - 85.2
     - 110.0
     - 60.5
     - 67.1
   * - bandwidth_lp, MHz (at least 10)
     - 24.9
     - 30.2
     - 38.9
     - 20.3
     - 25.2
   * - pm_buffer_fast, deg (at least 55)
     - 70.3
     - 63.3
     - 61.0
     - 70.2
     - 63.9
   * - pm_buffer_lp, deg (at least 55)
     - 73.5
     - 71.5
     - 67.3
     - 77.8
     - 68.9
   * - pm_cm_fast and pm_cm_lp in state 0, deg (at least 55)
     - 63.9
     - 73.9
     - 67.3
     - 73.0
     - 72.5
   * - thd_fast, dBc (at most -50)
     - -54.2
     - -67.1
     - -56.4
     - -61.6
     - -57.3
   * - thd_lp, dBc (at most -50)
     - -55.9
     - -69.1
     - -56.7
     - -60.1
     - -58.1
   * - step error at 10 MHz, dB (at most 0.3)
     - 0.068
     - 0.061
     - 0.062
     - 0.063
     - 0.074
   * - step error at 100 kHz, dB (at most 0.3)
     - 0.060
     - 0.068
     - 0.062
     - 0.063
     - 0.067
   * - phase spread, deg (stretch, at most 2)
     - 0.53
     - 1.44
     - 0.51
     - 1.59
     - 1.26
   * - trimmed offset, mV (at most 2)
     - 0.44
     - 0.11
     - 0.11
     - 0.65
     - 0.33
   * - Re(Zcm) and abs(Zcm) at 10 MHz, Ohm
     - 0.46, 2.36
     - 0.29, 1.96
     - 0.40, 2.15
     - 0.34, 2.24
     - 0.42, 3.26
   * - supply_fast, supply_lp, mA (limits at tt: 2.6, 0.8)
     - 1.85, 0.82
     - 1.47, 0.66
     - 1.33, 0.66
     - 2.02, 0.87
     - 1.41, 0.65

The specification states supply current at tt only, and signoff prints supply at the crossings as
stretch rows. The low-power range draws 0.82 mA at ff_hot_lowv and 0.87 mA at ff_hot_highrc,
above the 0.8 mA that holds at tt (0.72 mA), because the fast process raises the class-AB quiescent
current of the buffer and the cm driver.

Resistor model for layout
-------------------------

Magic extracts the drawn 1.41 um unit as sky130_fd_pr__res_high_po_1p41 with its length alone, so
LVS cannot pair it with the generic sky130_fd_pr__res_high_po of the first schematics. Every unit
of att_core now uses the res_high_po_1p41 symbol and model with l = 7.48 um, the same drawn unit.
A one-off operating point at tt and 27 C with 0.41 V on one end and 10 mV across gives 1993 Ohm
for the 1p41 model and 1959 Ohm for the generic one. Every resistor of the ladder, Rs and Rt are
built from the same unit, so the ratios stand and the synthesis was not rerun; its input still
holds the generic unit's value. On the schematic, the clean-clone CI run on commit fc161cf gave
0.121 dB of step error at ss_hot (sample 15) and printed the same value as the whole run on
commit 3830266 for every row of signoff/maat_ladder.toml. The buffer, cm driver and DAC keep the
generic model.

Layout of att_core
------------------

``make layout`` runs layout/att_core.tcl in Magic and writes build/layout/att_core.gds. Every
device comes from the kit's generators. signoff/att_core.toml checks the cell (drc with KLayout
and Magic, lvs with netgen, extraction) and simulates its own bench on Magic's RC extraction of
it. signoff/maat_ladder.toml and signoff/crossings.toml simulate every bench with the
capacitance-only extraction in place of the schematic.

The cell is 39,444 um2 (the GDS bounding box, as signoff measures it), of which the resistor array
with its guard ring takes 12,827 um2. This is the third drawing, which differs from the second
only in its track and bus widths (Third drawing). The first one (83,524 um2)
signed off on its capacitance-only extraction, and its RC extraction then showed 25 to 36 Ohm of
wiring in several arms (design review, finding F1).

Resistor array
~~~~~~~~~~~~~~

The array is one generator call of 42 by 13 units (1.89 um by 12.16 um pitch) inside the kit's
guard ring. The units of its outer ring are dummies, each shorted by a metal1 strap and tied to the
guard ring. The 40 by 11 inner units hold the 400 units of the ladder, trims, Rs and Rt, and 146
units of the array are dummies. Each bit has two rows (bit 2 has three) placed in mirror about the
middle row, in the order 2, 1, 4, 8, trim, 2, trim, 8, 4, 1, 2 from the bottom, and within a row
the units of every arm are spread in proportion to their count, so the centroid of each arm lies
near the centre of the array. Rs sits in the bit 1 rows and Rt in the middle bit 2 row. The trim
chains are laid as serpentines in the two trim rows, their inner nodes joined pad to pad.

The resistor network of every row is a tree, so each net of a row can be put on the upper or on the
lower pads alone. Every row has four metal2 track slots (0.6 um wide, 0.75 um pitch) over the
upper half of its units and four over the lower half, and every unit has the same two metal1
straps (0.4 um) from its pads down to the last slot, each with one via1 where its net's track
runs. A slot that no net of the row takes is tied to vss at the ring, so the metal over every unit
body is the same. ``tests/unit_metal.test`` checks this on the drawn cell, within the array's box
that the script prints: the 13 gate resistors below the array set no ratio and are left out. The
tracks end on metal3 buses beside the array through via2 arrays: the series path (p1 to p3 at
1.5 um, ``in`` and p0 at 1 um) and the inner nodes on the left, the arm nodes, ``term`` and ``cm``
(4 um) on the right, with x1 to x8 at 1.5 um.

Devices and wiring
~~~~~~~~~~~~~~~~~~

The devices stand in two tiers under the array, tops aligned in each. The upper tier holds, from
left to right, the series switches M8se and M4se, Cc2 and Cc1, the four shunt switches side by side
under the cm strap, the three trim switches and Cc8 and Cc4, so that each MIM capacitor and the
trim switches stand beside their shunt switch. The lower tier holds the gate resistors and the
inverter drivers. Between the array and the upper tier runs channel a, whose metal4 tracks carry
the ladder nets (p1 to p3 and x1 to x8 at 2.5 um, the others at 1.0 um), and between the tiers runs
channel b with the gate, driver and supply nets. Nets whose spans do not overlap share a track
(left-edge packing), and every pin rises or falls on a metal3 stub to its net's track. The script
stops if two nets' metal3 stand closer than the rule, if a device reaches past its tier, if a
channel has no room for its tracks, or if a generator returns another size than asked. The ports
are ``in`` and ``term`` on their metal3 buses, ``cm`` on the metal4 strap, ``vss`` on the lane at
the left edge, and ``vdd``, ``a0`` to ``a3`` and ``t80`` to ``t82`` on their channel b tracks.

The series switches are 16 fingers of 20 um and the shunt switches fingers of 10 um (12, 6, 6 and
3), as in the schematic. Each source and drain strip carries a column of via1 over the half of
the finger on the side of its metal2 bar, where the first drawing had three via1 a strip. The
cm currents of the four shunt arms rise from each switch's source bar through a metal3 sheet as
wide as the switch into the metal4 cm strap (8 um high), which runs right to the cm bus of the
array.

Extraction for simulation
~~~~~~~~~~~~~~~~~~~~~~~~~

``make extract`` runs layout/extract.tcl, a flat capacitance-only extraction of the GDS in Magic
with the settings of signoff's own, and layout/sim_netlist.tcl then writes
build/layout/att_core.sim.spice. That script restores the port list, which the GDS does not keep,
in the schematic's order, leaves out the 146 dummy units whose every terminal is on vss, and sums
the capacitors between each pair of nets. None of this changes a result. signoff/maat_ladder.toml
and signoff/crossings.toml name this netlist as the cell's extraction, so signoff checks that it
matches the schematic and holds at least half of Magic's capacitance (it holds all of it, 3002 fF
of wiring in the third drawing).

signoff/att_core.toml signs the cell on Magic's RC extraction instead (``parasitics = "rc"`` on
the cell), which signoff writes itself. ``make wiring`` makes the same extraction with
``signoff extract`` and reports each arm's wiring resistance (layout/wiring.tcl).

The extracted attenuator is slower to simulate than its schematic. On one steps die at tt, run
alone outside signoff (2026-12-24, first drawing), an operating point took 0.51 s with the
schematic, 0.89 s with signoff's extraction, 0.78 s with the dummies left out, and 0.63 s with
the coupling capacitors also removed, which the netlist keeps. The dummies are left out for that
reason, and the benches were cut to the searches they need (Convergence). On the RC extraction
the cell's own steps bench took about four times as long as on the capacitance-only one (40 s
against 9 s at tt, ``signoff sim`` on an intermediate drawing).

Wiring resistance
~~~~~~~~~~~~~~~~~

layout/wiring.tcl reduces each net of the RC extraction to its terminal groups (the units of one
group joined in themselves, every other terminal open) and gives, for each arm, the worst
resistance between the groups at its two ends. A unit group's figure therefore holds each unit's
own head wiring divided by the group's unit count. In Magic's extraction every unit end carries
10.58 Ohm from its poly contacts (xpc, 152 Ohm a cut) to its metal1 pad, which the kit's model
already holds in its end resistance (rcon, 254.8 Ohm). Every unit carries it alike, so it moves all
poly by the same 1.06% and no ratio. The fixed wiring is the figure less 10.58 Ohm divided by the
unit count of each unit group at its ends. Two units on one joined pad measure 21.16 Ohm apart,
which gives the 10.58 Ohm.

The hand estimate adds the drawn segments at the kit's typical values: metal1 and metal2
0.125 Ohm a square, metal3 and metal4 0.047, via1 4.5 Ohm, via2 and via3 3.41 Ohm a cut, and the
licon cuts on the switches' diffusion at 185 Ohm each, which Magic extracts and the transistor
model does not hold. It takes the shortest path from the nearest unit of each group and leaves
out the parallel path through a bit's mirrored row, so it lies up to 2 Ohm above the extraction
where that row is near.

.. list-table:: Wiring of each arm, second drawing (``make wiring`` on commit d216740), in Ohm
   :header-rows: 1

   * - arm
     - RC extraction
     - unit heads
     - fixed wiring
     - hand estimate
     - largest part
   * - x1
     - 14.32
     - 2.12
     - 12.20
     - 13.0
     - metal2 track to the bus (5.3), M1sh's drain licons (3.2)
   * - x2
     - 9.77
     - 0.59
     - 9.18
     - 10.1
     - metal2 track to the bus (4.4), M2sh's drain licons (2.1)
   * - x4
     - 11.08
     - 1.18
     - 9.90
     - 10.2
     - metal2 track to the bus (3.8), M4sh's drain licons (2.1)
   * - x8
     - 9.68
     - 1.51
     - 8.17
     - 8.3
     - metal2 track to the bus (3.0), x8 bus (2.3)
   * - p0
     - 7.19
     - 5.62
     - 1.57
     - 1.9
     - p0 track between the Rs and Rb1a units
   * - p1
     - 4.81
     - 0.71
     - 4.10
     - 4.2
     - metal2 track to the p1 bus
   * - p2
     - 8.44
     - 2.12
     - 6.32
     - 6.8
     - metal2 track to the bus (2.7), channel track to M4se (1.5)
   * - p3
     - 6.34
     - 2.12
     - 4.22
     - 6.1
     - metal2 track to the bus (2.2), channel track to M8se (1.8)
   * - m1
     - 14.13
     - 10.91
     - 3.22
     - 3.3
     - m1 bus between the bit 1 rows (Rb1s1a is one unit in one row)
   * - m2
     - 12.06
     - 10.83
     - 1.23
     - 3.0
     - m2 track
   * - m4
     - 15.25
     - 11.29
     - 3.96
     - 3.4
     - m4 bus between the bit 4 rows (Rb4s1 is one unit)
   * - m8
     - 5.29
     - 4.76
     - 0.53
     - 1.5
     - m8 track
   * - in
     - 10.51
     - 5.29
     - 5.22
     - 7.9
     - ``in`` track to its bus (6.5)
   * - term
     - 2.97
     - 0.25
     - 2.72
     - 4.5
     - ``term`` bus down to the port
   * - Rt
     - 27.89
     - 10.58
     - 17.31
     - 16.4
     - term track and bus to the port (9.1), cm track and bus to the strap (7.2)
   * - cm, M1sh to the port
     - 5.33
     - 0
     - 5.33
     - 4.2
     - M1sh's source licons (3.2)

In the second drawing the fixed wiring of m1, m2, m4, m8, p0, p1, p3 and term meets the 5 Ohm
budget, and that of x1 to x8, p2, ``in`` and Rt does not. The third drawing's figures are given
under Third drawing. The shunt arms hold the licon cuts of their switches (185 Ohm
divided by about 29 cuts a strip and by the strips on each side), which scale with the switch and
not with the units, and every arm holds the metal2 track (0.125 Ohm a square) from its nearest
unit out to its bus, up to 40 um. The wiring shared by two shunt arms, or by an arm and Rt, on the
way to the cm pin is 0.064 Ohm at most (M8sh and Rt, star centre of the three pairs), within its
0.1 Ohm.

Every fixed part is entered in synth/att_synth.in, split by arm: an arm node's wiring is divided
among the arms it joins by the star of its pair resistances, the shunt arm takes its x figure,
its part of the m node and its switch's path to the cm port, the series switches of the 4 and
8 dB bits take their shares of the p nodes, Rs takes ``in`` and half of p0, and Rt takes its term
and cm paths. layout/wire_entries.tcl makes this split from the pair listing, and ``make wiring``
prints its ``wire`` lines after the listing. The unit counts were fitted to wiring measured on the
drawing before the second one; measured again on the second drawing it differed by up to 3.6 Ohm
(r2_4, 12.7 to 16.3 Ohm), and the drawn networks still read 0.058 dB at code 4, their best code.
The third drawing's wiring is under Third drawing.

What the redraw moved
~~~~~~~~~~~~~~~~~~~~~

.. list-table:: First and second drawing of att_core
   :header-rows: 1

   * - figure
     - first drawing
     - second drawing
     - source
   * - area
     - 83,524 um2
     - 39,444 um2
     - ``signoff run signoff/att_core.toml``
   * - wiring capacitance
     - 2944 fF
     - 3172 fF
     - the same runs, Magic's extraction
   * - units in the ladder, trims and ports
     - 430
     - 400
     - synth/att_synth.out
   * - state-0 bandwidth at tt, schematic
     - 79.4 MHz
     - 79.5 MHz
     - ac bench, ``signoff sim``
   * - state-0 bandwidth at tt, capacitance-only extraction
     - 66.4 MHz
     - 65.4 MHz
     - ac bench, ``signoff sim signoff/maat_ladder.toml ac --corner tt``
   * - the same without the wiring capacitors
     - 79.0 MHz
     - 79.2 MHz
     - the bench's deck at state 0 alone, ngspice outside signoff
   * - state-0 bandwidth lost to wiring capacitance at tt
     - 12.6 MHz
     - 13.8 MHz
     - difference of the two rows above
   * - state-0 bandwidth at tt, RC extraction
     - not run
     - 63.8 MHz
     - the bench's deck at state 0 alone, ngspice outside signoff
   * - bandwidth_fast at the ff_hot_highrc crossing (worst state), capacitance-only
     - 51.1 MHz
     - 50.6 MHz (state 0)
     - ``signoff sim signoff/crossings.toml ac --corner ff_hot_highrc``

The second drawing's figures come from ``signoff sim`` and ``signoff run`` on commit d216740; the
first drawing's from the design review.

.. list-table:: Step error of att_core alone, 10 MHz, 8 dB trim at code 4, second drawing
   :header-rows: 1

   * - corner
     - capacitance-only extraction
     - RC extraction
     - RC less capacitance-only
   * - tt
     - 0.143 dB
     - 0.138 dB
     - -0.005 dB
   * - ss_cold
     - 0.145 dB
     - 0.140 dB
     - -0.004 dB
   * - ss_hot
     - 0.149 dB
     - 0.143 dB
     - -0.006 dB
   * - ff_cold
     - 0.141 dB
     - 0.137 dB
     - -0.004 dB
   * - ff_hot
     - 0.141 dB
     - 0.135 dB
     - -0.006 dB

The RC column is the cell's own row in ``signoff run signoff/att_core.toml -j 2`` on commit f173d30
(SIGNOFF PASS, 187 CPU seconds and 134 s of wall time, against 48 CPU seconds for the first
drawing's capacitance-only run); the capacitance-only column is the same bench run by ``signoff
sim`` at each corner on commit d216740 with the previous configuration, which named the
capacitance-only netlist. The two are separate runs. The first drawing read 0.254 dB
(tt) and 0.341 dB (ss_hot) on its RC extraction against 0.121 and 0.135 dB capacitance-only. The
worst state is 3 (1 and 2 dB together) in both extractions. The cell's bench drives ``in`` from an
ideal source, while the synthesis assumes the preceding stage's 50 Ohm, which accounts for most of
the 0.08 dB between the synthesis (0.058 dB) and the bench.

In the whole circuit (``signoff sim signoff/maat_ladder.toml steps --corner tt`` on commit
d216740, capacitance-only extraction, the other blocks as schematics) the trim search keeps code 4
on the nominal die, whose step error is 0.092 dB. The 20 dies read 0.071 to 0.118 dB at 10 MHz and
up to 0.109 dB at 100 kHz, with a phase spread of 1.08 degrees.

The state-0 bandwidth budget (6 MHz lost) is not met. Nearly every ladder node carries the signal
at about a third of the input at 60 MHz (an AC solution of the whole circuit at state 0), so each
femtofarad from any ladder net to vss or cm costs alike. On an intermediate drawing, removing every
capacitor to vss from the RC netlist gave back 9.8 of the 12.4 MHz that all wiring capacitors
took, and no one net held more than a tenth of it (m2 95 fF to vss, p3 65 fF, x2 52 fF, x8 45 fF).
The trials in the next list moved it by 0 to 1.3 MHz each, and narrower tracks (0.6 um) or no
tracks beside the ring rows moved it by less than 0.2 MHz. bandwidth_fast at the ff_hot_highrc
crossing meets its 50 MHz limit but falls 0.5 MHz below the 51.1 MHz of the first drawing. The
third drawing below brings every state of the crossing back above 51.1 MHz, and the state-0 budget
stays in signoff/pending.

Third drawing
~~~~~~~~~~~~~

The third drawing keeps the second one's array, rows, devices and channels, and narrows the row
tracks from 1.0 um at 1.45 um pitch to 0.6 um at 0.75 um pitch, with one via1 where a strap meets
its track in place of two. The metal1 straps, which run from each pad down to the last slot, are
2.5 um shorter on each side. The p1 to p3 buses are 1.5 um wide (3 um before) and the ``in`` and p0
buses 1 um (2 um), and the room at the left edge grows by the same 6.5 um, so the tiers and
channel a stay where they were and the area is unchanged. ``tests/unit_metal.test`` still finds the
same metal over every unit body.

Where the capacitance to vss sits was measured on C-only extractions of variants of the second
drawing's script, made with layout/extract.tcl and layout/sim_netlist.tcl outside the build. The
ladder nets below are all nets that hold units of the array, with the gate nets left out (968 fF to
vss on 810 unit heads in the second drawing). The trim chains' inner nodes, two heads joined pad
to pad with no track, show the share of a head.

.. list-table:: Capacitance to vss of the ladder nets, second drawing, C-only extraction variants
   :header-rows: 1

   * - part
     - share
     - variant that shows it
   * - poly head, its contacts, the metal1 pad and the pad-to-pad joins
     - 0.30 fF a head, 270 fF in all
     - tracks and straps left out (two-head nodes 0.6 fF)
   * - metal1 strap to the substrate
     - 0.1 fF a head
     - unused slots left empty (two-head nodes 0.8 fF)
   * - vss dummy tracks over the straps and pads
     - 0.15 to 0.65 fF a head, by the unused slots of the row; 168 fF in all
     - the drawing itself (two-head nodes 1.1 to 2.1 fF) against unused slots left empty (800 fF)
   * - track across the array with its bus
     - 6 to 11 fF a net
     - one-head nets (6.6 to 11.7 fF)
   * - width of the buses
     - 48 fF
     - every bus but cm at 0.8 um, channel a tracks at 1 um (917 fF)

The poly head is part of the unit and stays. The dummy tracks must stay on vss, and the rest is
spread over every net with a track, so no one change moves much. In the trials below, the state-0
bandwidth at tt is the ac bench's deck at state 0 alone and the crossing figures are states 0, 1
and 15 of the crossing bench's deck at ff_hot_highrc, both run in ngspice outside signoff with
the variant's netlist in place of the cell. The crossing deck needs ngspice's ``hsa``
compatibility mode, as signoff runs it; without it state 0 reads 49.55 MHz in place of 50.61 MHz.
With it the crossing deck gives signoff's figures exactly, and the tt deck, run without it, reads
65.36 MHz against signoff's 65.40 MHz. The bus trials ran with channel a tracks at 1 um, which
the packing then needs and which alone moved 0.09 MHz.

.. list-table:: Trials on the wiring capacitance, C-only extraction, fast range
   :header-rows: 1

   * - variant of the second drawing
     - ladder nets to vss
     - state 0 at tt
     - states 0, 1, 15 at ff_hot_highrc
   * - second drawing
     - 968 fF
     - 65.36 MHz
     - 50.61, 50.69, 50.66 MHz
   * - unused slots left empty (breaks the rule of equal metal, shown for the split)
     - 800 fF
     - 67.04 MHz
     - 51.83, 51.74, 50.90 MHz
   * - tracks at 1.2 um pitch
     - 963 fF
     - 65.41 MHz
     - not run
   * - tracks 0.8 um at 1.0 um pitch
     - 927 fF
     - 65.77 MHz
     - 50.88, 50.89, 50.74 MHz
   * - tracks 0.6 um at 0.75 um pitch
     - 883 fF
     - 66.27 MHz
     - 51.23, 51.22, 51.02 MHz
   * - tracks 0.5 um at 0.7 um pitch
     - 874 fF
     - 66.35 MHz
     - not run
   * - channel a tracks at 1 um
     - 965 fF
     - 65.45 MHz
     - not run
   * - series-path buses (p1 to p3, ``in``, p0) at 0.8 um
     - 940 fF
     - 65.79 MHz
     - 50.91, 50.99, 51.07 MHz
   * - x1 to x8 buses at 0.8 um
     - 958 fF
     - 65.53 MHz
     - 50.72, 50.82, 50.77 MHz
   * - m1 to m8 and ``term`` buses at 0.8 um
     - 950 fF
     - 65.60 MHz
     - 50.77, 50.86, 50.85 MHz
   * - tracks 0.6 um at 0.75 um, p1 to p3 at 2 um
     - 874 fF
     - 66.36 MHz
     - 51.30, 51.28, 51.10 MHz
   * - tracks 0.7 um at 0.85 um, p1 to p3 at 1.5 um, ``in`` and p0 at 1 um
     - 888 fF
     - 66.20 MHz
     - 51.18, 51.17, 51.02 MHz
   * - tracks 0.6 um at 0.75 um, p1 to p3 at 1.5 um, ``in`` and p0 at 1 um (third drawing)
     - 865 fF
     - 66.45 MHz
     - 51.36, 51.34, 51.19 MHz
   * - the same with tracks 0.5 um at 0.65 um
     - 855 fF
     - 66.56 MHz
     - 51.44, 51.43, 51.31 MHz

Narrower tracks cost resistance, and the 0.5 um tracks were not kept for that reason. The bus
widths of the x, m and ``term`` nets were not changed, because any change on the right side moves
the risers against channel a's packing, and those buses gave the least.

The third drawing's figures come from ``signoff sim`` and ``signoff run`` on commit 1f0e4ed, the
second drawing's from the same benches on commit 4256a37 (crossing) and d216740 (tt and wiring).

.. list-table:: Second and third drawing of att_core
   :header-rows: 1

   * - figure
     - second drawing
     - third drawing
     - source
   * - wiring capacitance
     - 3172 fF
     - 3002 fF
     - ``signoff run signoff/att_core.toml``, Magic's extraction
   * - state-0 bandwidth at tt, capacitance-only extraction
     - 65.4 MHz
     - 66.5 MHz
     - ``signoff sim signoff/maat_ladder.toml ac --corner tt``
   * - the same without the wiring capacitors
     - 79.2 MHz
     - 79.2 MHz
     - the bench's deck at state 0 alone, ngspice outside signoff
   * - state-0 bandwidth lost to wiring capacitance at tt
     - 13.8 MHz
     - 12.7 MHz
     - difference of the two rows above
   * - bandwidth_fast at ff_hot_highrc, worst state
     - 50.61 MHz (state 0)
     - 51.19 MHz (state 15)
     - ``signoff sim signoff/crossings.toml ac --corner ff_hot_highrc``
   * - step error of att_core alone at tt, capacitance-only extraction
     - 0.143 dB
     - 0.142 dB
     - the cell's bench by ``signoff sim`` with the capacitance-only netlist (second drawing on
       commit d216740)
   * - step error of att_core alone, RC extraction (tt, ss_cold, ss_hot, ff_cold, ff_hot)
     - 0.138, 0.140, 0.143, 0.137, 0.135 dB
     - 0.131, 0.134, 0.136, 0.130, 0.128 dB
     - the cell's own row in ``signoff run signoff/att_core.toml``

.. list-table:: bandwidth_fast by state at ff_hot_highrc, capacitance-only extraction
   :header-rows: 1

   * - state
     - second drawing
     - third drawing
   * - 0
     - 50.61 MHz
     - 51.37 MHz
   * - 1
     - 50.69 MHz
     - 51.35 MHz
   * - 2
     - 52.24 MHz
     - 52.99 MHz
   * - 3
     - 52.35 MHz
     - 53.01 MHz
   * - 4
     - 52.02 MHz
     - 52.82 MHz
   * - 5
     - 51.36 MHz
     - 52.08 MHz
   * - 6
     - 53.07 MHz
     - 53.85 MHz
   * - 7
     - 52.48 MHz
     - 53.17 MHz
   * - 8
     - 53.97 MHz
     - 54.63 MHz
   * - 9
     - 52.89 MHz
     - 53.46 MHz
   * - 10
     - 52.92 MHz
     - 53.57 MHz
   * - 11
     - 52.06 MHz
     - 52.60 MHz
   * - 12
     - 53.53 MHz
     - 54.21 MHz
   * - 13
     - 51.87 MHz
     - 52.46 MHz
   * - 14
     - 52.10 MHz
     - 52.74 MHz
   * - 15
     - 50.66 MHz
     - 51.19 MHz

Every state now reaches the first drawing's 51.1 MHz at the crossing, state 15 by 0.09 MHz. The
low-power range reads 19.49 MHz there (19.40 before). The state-0 budget of 6 MHz lost at tt is
still not met.

In the whole circuit (``signoff sim signoff/maat_ladder.toml steps --corner tt`` on commit 1f0e4ed,
capacitance-only extraction) the trim search keeps code 4 on the nominal die, whose step error is
0.091 dB (0.092 dB on the second drawing). The 20 dies read 0.070 to 0.117 dB at 10 MHz and up to
0.109 dB at 100 kHz, with a phase spread of 1.02 degrees (1.08).

The narrower metal raises the wiring resistance. From ``make wiring`` on commit 1f0e4ed, less the
unit heads as in Wiring resistance, the fixed wiring is:

.. list-table:: Fixed wiring of each arm, RC extraction, in Ohm
   :header-rows: 1

   * - arm
     - second drawing
     - third drawing
   * - x1
     - 12.20
     - 15.02
   * - x2
     - 9.18
     - 10.73
   * - x4
     - 9.90
     - 11.77
   * - x8
     - 8.17
     - 10.08
   * - p0
     - 1.57
     - 2.97
   * - p1
     - 4.10
     - 6.92
   * - p2
     - 6.32
     - 9.46
   * - p3
     - 4.22
     - 6.73
   * - m1
     - 3.22
     - 5.96
   * - m2
     - 1.23
     - 1.55
   * - m4
     - 3.96
     - 7.01
   * - m8
     - 0.53
     - 0.94
   * - ``in``
     - 5.22
     - 8.74
   * - ``term``
     - 2.72
     - 4.09
   * - Rt
     - 17.31
     - 27.00
   * - cm, M1sh to the port
     - 5.33
     - 5.33

The single via1 a strap (4.5 Ohm) sits in every unit alike and scales with the units, but this
method counts it into the fixed figure of small groups (up to 2.25 Ohm more on a one-unit group).
Only p0, m2, m8 and ``term`` now meet the 5 Ohm budget. Fitted afresh to this wiring, the
synthesis picks another network of 387 units, and a fourth drawing to those counts would move the
wiring again, so the counts stay as fitted to the second drawing. The synthesis input holds the
third drawing's wiring, as ``make wiring`` prints it (layout/wire_entries.tcl splits each node by
arm), together with the drawn networks (``drawn`` lines), and its output judges the drawn networks
with that wiring: 0.067 dB at code 4 (0.058 dB with the second drawing's wiring), and code 4 is
still the best code, so the nominal die needs no trim. The cell's bench on the RC extraction reads
0.006 to 0.007 dB less at every corner than on the second drawing, so the added wiring moved no
step error the wrong way.

The budget leaves 0.01 dB on any step for what the synthesis does not correct, the drift of metal
against poly over -40 to 85 C and the spread of the vias. The synthesis output now scales all the
entered wiring by 1.3 and by 0.7 against the poly, which covers a temperature coefficient of metal
against poly up to about 4.5e-3 per kelvin over the 67 K from 27 C to -40 C (a value assumed here,
not read from the kit, whose extraction gives the metal no temperature coefficient). The drawn
networks then move by up to 0.017 dB (state 12), so the budget's drift is missed by that measure as
well. The benches cannot show this drift, because the extracted wiring resistors keep their value
at every corner.

The three drawings are the three recorded attempts at the wiring and bandwidth budgets of the
plan: the second drawing (two tiers, via arrays, metal2 tracks) and the third (narrower tracks and
buses) each met the area, the shared cm wiring and the step error on the RC extraction, and
neither met the 5 Ohm an arm or the 6 MHz. Both stay in signoff/pending with the third drawing's
figures.

Design failures on the way
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Metal3 stitched over every metal2 track halved the track resistance but put 4220 fF of wiring on
  the cell and took the state-0 bandwidth at tt to 63.5 MHz. The tracks are metal2 alone (1.0 um),
  which gave 64.7 MHz for 0.3 to 2 Ohm more on the arms, and the synthesis takes the wiring in. A
  metal4 copy of every bus, stitched to it at each row, gave 0.3 Ohm for 290 fF and was dropped.
- Via1 columns along the whole half finger, with the metal2 bars grown to match, met the gate pin
  at the finger's middle (metal2 spacing in KLayout and Magic). The bars keep their height and the
  via1 columns carry their own metal2.
- The array's tracks stopped at the ring units' pad edges, 0.05 um short of their bodies, so
  unit_metal found 26 ring units with less metal2 and metal3. The tracks now run 0.1 um past the
  array on each side.
- The synthesis with the drawn wiring stopped in a poorer minimum (0.100 dB continuous, 377
  units). The fit now repeats its last stages from its own result while the worst error is above
  0.06 dB, which gave 0.057 dB and 400 units with code 4 nominal.
- Narrower buses (1.5 um) moved the tier a devices against channel a's packing, which then needed
  2.5 um more height. 1.2 um of room at the left edge, where the dropped b1s_2 bus stood, keeps
  them where the tracks pack.
- Unused track slots tied to the neighbouring ladder net in place of vss gave 1.3 MHz in state 0
  at tt, but state 15 then became the worst at the crossing at 50.55 MHz, against 50.61 MHz, so
  the slots stay on vss.
- Two clean-clone CI runs of the same tree gave main figures that differed in the fifth digit
  (0.081996 and 0.0820087 dB at tt). Magic writes the capacitors of the flat extraction in an
  order that changes from run to run, and the summed netlist kept that order, so the matrix was
  ordered differently in each run, which is the likely cause (a repeated run with the sorted
  netlist was not made). layout/sim_netlist.tcl now sorts the capacitors by net pair,
  and two extractions made apart (a local build and the clean-clone CI run on commit e5de366) gave
  the same netlist byte for byte.

Checks run
~~~~~~~~~~

On commit 1f0e4ed (third drawing), ``signoff run signoff/att_core.toml -j 3`` ended SIGNOFF PASS:
drc with zero errors in KLayout (one thread) and Magic, lvs matched, the extraction held 3002 fF of
wiring, the cell measured 39,444 um2, its own row on the RC extraction read 0.136 dB at worst
(ss_hot), and the planted fault (one Rb2s1 unit joined to x2) failed lvs. The run took 231 s of wall
time and 335 CPU seconds on a shared machine. ``tclsh tests/all.tcl`` passed 267 cases, unit_metal
on the drawn array and the wiring tests among them. The second drawing had passed the same run on
commit f173d30 (3172 fF, 0.143 dB at ss_hot). doc/att_core_layout.png is written from the GDS by
``make layout-png``.

Generator traps
~~~~~~~~~~~~~~~

- A via1 that lies wholly on a resistor pad's contact is dropped when Magic writes the GDS, so the
  pins of the gate resistors stand beside their pads on a short metal1 strap.
- A via centred half a grid unit off (pad centres such as 10.8175 um) was drawn 0.255 um high,
  too small for a via1 cut, and Magic wrote none; every via centre is now snapped to the 5 nm grid.
- Magic keeps no via2 on top of a via1, so a stack from metal1 to metal3 has its two vias 0.5 um
  apart.
- The generators name a new cell by a hash of its parameters, and a 10 um by 12 finger switch
  hashed like the 20 um by 16 finger one, so the generator placed the series switch's cell for
  M8sh. Its width is written 10.0, and the script checks each transistor's size as placed.
- ``make layout`` removes the old GDS first and fails on any script error, so a broken script
  never leaves an old layout behind for the checks.


What extraction moved
---------------------

The figures below compare the schematic (clean-clone CI run on commit 9067dc6, which printed the
values of the whole run on commit 3830266, estimated wire loads of 20 fF on term and 40 fF on cm)
with the extracted attenuator (clean-clone CI run on commit db26b8a, no estimate on term or cm).
The extraction puts 153 fF of wiring on term, 195 fF on cm and 34 fF on ``in``, 2944 fF in all.
The buffer, cm driver, DAC and bias are schematics in both runs. The extracted attenuator has
more transistors, one for each finger, so the fixed-seed mismatch draws fall on other devices and
the dies of the two runs are not the same dies.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic, tt
     - extracted, tt
     - schematic, worst
     - extracted, worst
   * - bandwidth, fast range
     - 79.6 MHz
     - 66.2 MHz
     - 60.5 MHz, ff_hot_highrc
     - 51.1 MHz, ff_hot_highrc
   * - bandwidth, low-power range
     - 28.7 MHz
     - 27.4 MHz
     - 20.3 MHz, ff_hot_highrc
     - 19.5 MHz, ff_hot_highrc
   * - flatness (a state's errors at 100 kHz, 1 MHz and 10 MHz)
     - 0.026 dB
     - 0.046 dB
     - 0.031 dB
     - 0.056 dB
   * - phase spread at 10 MHz
     - 0.90 deg
     - 0.76 deg
     - 1.31 deg, ss_cold
     - 1.03 deg, ss_cold
   * - step error at 10 MHz, trimmed (worst of 20 dies)
     - 0.096 dB
     - 0.109 dB
     - 0.121 dB, ss_hot
     - 0.127 dB, ss_hot
   * - step error at 100 kHz, trimmed (worst of 20 dies)
     - 0.092 dB
     - 0.100 dB
     - 0.106 dB, ss_hot
     - 0.121 dB, ff_cold
   * - phase margin of the cm loop, fast range
     - 70.1 deg
     - 67.1 deg
     - 63.9 deg, ff_hot_lowv
     - 61.4 deg, ff_hot_lowv

The fast range loses 13 MHz at tt and 9 MHz at the crossing ff_hot_highrc, where it keeps only
1.1 MHz over its 50 MHz limit; that is the thinnest margin of the extracted design, and it is
printed by the crossings configuration in every CI run. Which extracted capacitance costs the
bandwidth was not isolated; the 130 fF added on term alone makes a pole in the GHz range with the
ladder's output resistance, so it is not that load alone. The flatness figure and the step error at 10 MHz
rise by about 0.01 dB, while the phase spread falls. The cm loop loses about 3 degrees of margin
with the extra capacitance on cm. The main transient at ss_hot (nominal die) reads 0.088 dB
against 0.117 dB. THD, the buffer loop's margins, offset and supply current moved
by less than their printed resolution or by amounts within the die-to-die spread.

Hold of a | a_in
----------------

ladder_ctrl holds a | a_in for HOLD clocks before the new code, and HOLD must cover five time
constants of the slowest gate network. A one-off transient of the schematic att_core at ss_cold,
with the 8 dB bit stepped through 100 Ohm, gave 10 to 90% gate times of 0.80 and 1.09 ns on the
series switch and 0.64 and 1.08 ns on the shunt switch, so the time constant is about 0.5 ns and
five of them take 2.5 ns. One clock of 10 ns would cover it. HOLD is 2, so the register's own
clock-to-output delay and a slower extracted gate network still leave the attenuating switches
settled before the others open.

Clock in the whole-circuit transients
-------------------------------------

With ladder_ctrl at transistor level and the clock running at 100 MHz through the whole 53 us of
main, one run at tt had used 15 CPU minutes when it was stopped, against about 2 minutes without
the logic, and the supply bench took about 10 CPU minutes. Every clock edge forces short time
steps across the whole circuit. The registers need the clock only to load a code and to count the
hold, so main now clocks in bursts of seven edges around each load (two before the load edge,
four after it). The supply bench starts the clock 10 ns before its load, 100 ns before the one
signal period over which it averages the current, and keeps it running through that period, so
supply_fast and supply_lp carry the clock current. The datasheet states the clock that a load
needs. At tt main then took about 4.5 minutes of wall time on a shared machine, and the supply
bench 140 CPU seconds.

Model
-----

maat_ladder.va gives each state s of each range r its own attenuator and the range its buffer.
The input is taken from cm's regulated level, u = v(in) - cm_ratio v(vocm), and

.. math::

   \frac{y}{u} = g_{s,r}\,\frac{1 + s\,t_{z,s,r}}{1 + s\,t_{p,s,r}}
   \cdot \frac{1 + s\,t_{lead,r}}{1 + s/(\omega_r q_r) + (s/\omega_r)^2}

   v_{out} = \mathrm{clip}_{[v_{low,r},\,v_{high,r}]}\left(G (\mathrm{cm\_ratio}\, v_{vocm} + v_{os,r})
   + y + k_{2,r} y^2 + k_{3,r} y^3\right)

The clip is a smooth minimum and maximum with a 2 mV knee. The preceding stage sees
g_in u + c_in du/dt into cm for each state and range, cm is held at cm_ratio v(vocm) through r_cm,
vdd carries idd of the range, and a noise source of density a_r^2 (1 + f_c,r/f) sits at the input
of the pole pair, so it is shaped as the buffer shapes its own noise. The input is referred to the
regulated level and not to the cm pin, because each state's fitted response already carries the
cm driver's impedance, and the cm pin's ripple would otherwise be counted twice.

The model bench fits every parameter from three simulations at the corner.

.. list-table::
   :header-rows: 1

   * - simulation
     - parameters
   * - buffer alone, its input driven at cm's nominal level, with its DAC, bias and the ADC load
     - G at 100 kHz; v_os from the dc output; the pole pair and the zero t_lead through the complex
       response at 10 MHz and the magnitude at half the buffer's own -3 dB frequency; the input
       capacitance at 10 MHz, which loads term in the next simulation; v_low, v_high, k2 and k3
       from a dc transfer of 46 points, the cubic fitted where the output lies within 0.55 V of its
       level and checked to rise between the limits
   * - att_core with the transistor cm driver, term loaded by that capacitance, each state and range
     - g from v(term)/v(port) at 100 kHz times G; t_p and t_z through the same ratio at 10 MHz against
       its 100 kHz value; g_in and c_in from the input admittance at 10 MHz; cm_ratio from cm's dc
       level; r_cm from its impedance at 100 kHz
   * - the whole transistor circuit in its harness
     - idd from the operating point of each range; a and f_c from .noise over 1 kHz to 50 MHz, the
       pair-shaped density meeting the output density at 1 kHz and the output power over the band

For a given zero the pair follows from the response at 10 MHz divided by the zero (1/h = 1 - x^2 +
j x/q, x = f/f0). The zero is widened from none until the magnitude at the second point is met,
and a range whose pair alone already lies at or below it takes none.

Both fits pass through their block's response at 10 MHz, so the model meets the product of the
block responses there exactly, and the model bench's comparison with the whole circuit at 10 MHz
measures how well the blocks part at term and cm (the buffer's input as a capacitor, the DAC and
the cm driver on one node, the harness). The fitted zero lies in the right half-plane at 0.42 to
3.9 GHz for states 5 to 15, and in the left at 0.6 to 12 GHz for states 0 to 4 (tt), so each
state's shape above about 50 MHz is an extrapolation of one point. No check in CI compares the
model with the transistors away from 10 MHz.

The buffer's pole pair alone, fitted at 10 MHz, put the fast range's corner at 132 MHz against the
buffer's own 120 MHz and stood 0.9 dB high at 70 MHz, where the whole circuit falls 3 dB, because
the buffer rises 0.011 dB at 10 MHz and then falls faster than a pair of that phase. The model's
-3 dB frequencies in the fast range then read 76.5 to 96.7 MHz over the states at tt against 66.2
to 74.3 MHz in the ac bench. The zero t_lead, set by the magnitude at half the buffer's corner,
moves them to 64.3 to 76.2 MHz (make sweeps and the ac bench at tt on the tree of commit c062118),
within 2.8 MHz below and 6.6 MHz above each state's transistor figure. The rest is the highest
states' attenuator, which falls faster above 50 MHz than its pole and zero.

The first model gave every state of a range one pole pair, fitted from state 0 and its 100 kHz
gain, and met model_gain by 0.038 to 0.049 dB with no state-to-state phase at all (the transistors
spread 0.8 to 1.6 degrees at 10 MHz), because each state's own loss between 100 kHz and 10 MHz,
set by its shunt-arm capacitors, was not carried. With each state's pole and zero the model bench
reads 0.0027 dB and 0.062 degrees at tt.

The dc transfer of the buffer first took 201 points. Every point falls back to source stepping,
as every operating point of the circuit does (Convergence), so the sweep took 23 CPU seconds a
range. 46 points give k2 within 1% and k3 within 7% of the fine sweep at tt, and the buffer
simulation fell from 48 to 12 seconds.

The pole pairs' defaults, which the logic bench runs on, had been moved to 110 MHz with q = 0.9
to look like a fitted card. The logic bench then failed 47 of its checks, every code change rising
0.3 to 0.8 dB above its louder end, because the pair rings on a step of the attenuator's gain. The
defaults are back at 90 and 35 MHz with q = 0.6.

The model bench took 56.4 CPU seconds at tt and 49.5 at ss_hot, against 43.5 and 42.7 before
each state had its own pole (``/usr/bin/time -v signoff sim`` at each corner, user plus system).
The buffer's dc transfer adds about 9 seconds and the whole circuit's noise and supply run, which
needs gmin stepping, about 5 seconds at tt, so the whole CI grows by about one CPU minute over the
five corners.

The static curve comes from the buffer's dc transfer only, and it is about 12 dB cleaner than the
transistors at 1 MHz (make spectrum at tt: THD -74.4 dBc fast and -75.2 dBc low-power on the model,
-62.2 and -63.7 dBc in the thd bench). The attenuator switches, the buffer's loop gain at 1 MHz and
the ripple on cm distort the transistor circuit and none of them is in a dc curve. The pending
list holds this. A fit of k2 and k3 from a 1 MHz transient of the whole circuit would close most
of it at about 60 CPU seconds a corner.

Model in co-simulation
----------------------

With the pole pair written as ddt(V(y))/w0 - V(dy), ngspice stopped after 6 ns of the logic bench
with "timestep too small" on the model's internal node as soon as the co-simulated registers
switched a code pin, and the same happened with a plain digital source in place of Icarus. Written
as ddt(V(y)) - w0*V(dy), the same equations run at the bench's steps, and the model bench gives
the same 0.0383 dB at tt. The logic bench also needs a timescale on the co-simulated module,
without which vvp never advances and the outputs stay low with no message, so a wrapper
(benches/ladder_ctrl_cosim.sv) gives one.

Planted faults after the redrawn buffer
---------------------------------------

The patch of the Miller capacitor fault was written against the buffer's first drawing and no
longer applied once the buffer was redrawn. It was written again against the new sheet, with
the same slip (Ccp 1.7 um wide in place of 17 um).


Synthesis with fixed wiring
---------------------------

The wiring from an arm's last unit to its switch or port does not scale with the unit count, so
it is entered in the synthesis input (``wire ARM OHMS``) and added in series with that arm's poly:
r1 of each bit, r2 with its shunt switch, the series switches of the 4 and 8 dB bits, Rs and Rt.
The fit then places the poly so that the arm with its wiring has the value the ladder needs, and
the nominal die needs no more trim than with ideal wiring.

The series arms of the 1 and 2 dB bits are 30 to 80 Ohm, built from one group of up to 70
parallel units. Entered wiring moves the fit along the nearly free split of series resistance
between these two bits (the worst error barely depends on it), and a trial with 2 Ohm on every
arm put r1 of the 2 dB bit below one group of 70 units. No network reached it and the quantised
design erred by 0.10 dB. The fit now charges 1 dB for each unit past 98% of one group, and fails
with a plain error when no network is in reach.

A series of trials with the same wiring on all twelve arms (``tclsh synth/att_synth.tcl`` on a
copy of the input, run on commit b99be5b) gave:

.. list-table::
   :header-rows: 1

   * - wiring per arm
     - continuous fit, worst step error
     - units
     - quantised, code 4, worst step error
   * - 0 Ohm
     - 0.057 dB
     - 430
     - 0.058 dB
   * - 2 Ohm
     - 0.098 dB
     - 506
     - 0.103 dB
   * - 4 Ohm
     - 0.057 dB
     - 419
     - 0.059 dB
   * - 5 Ohm
     - 0.057 dB
     - 354
     - 0.065 dB

At 2 Ohm the continuous fit itself stops in a poorer minimum, so the limit on a group is not the
only hazard. Repeating the last stages of the fit from its own result until it no longer improves
reaches 0.057 dB at 2 Ohm as well, but at 0 Ohm it moves the quantised design to 407 units and
0.062 dB with code 5, so the fit repeats them only while its worst error is above 0.06 dB. The
wiring measured on the second drawing of att_core landed the fit in such a minimum (0.100 dB,
377 units), and the repeated stages took it to 0.057 dB and 400 units, with code 4 nominal.

CPU budget of the work beyond the specification
-----------------------------------------------

The README's clean-clone runs of the signed code took 145.5 to 155.6 CPU minutes, so 156 CPU
minutes is the base and about 44 remain under the 200-minute bound for everything added beyond
the specification. Each addition is estimated before it goes into CI and measured afterwards in
the README's run.

.. list-table::
   :header-rows: 1

   * - addition
     - estimate
     - basis
   * - att_core signed on the RC extraction in place of the capacitance-only one
     - 1 to 2 CPU minutes more
     - ``signoff run signoff/att_core.toml`` on the first drawing took 48 CPU seconds (18 s of
       wall time, run on commit db4437b), 10 s of it in five corners of the cell's own bench; the
       RC netlist adds a resistor for each wire segment
   * - the metal check of the drawn cell and the wiring tests
     - under 0.5 CPU minutes
     - one read of the GDS by KLayout's Python module, and the wiring report on small cases
   * - the model with every state, its limits, noise and current
     - about 5 CPU minutes (1 minute at each of five corners)
     - the model bench already simulates the 16 states of att_core at each corner; the per-state
       fit adds AC sweeps of the attenuator, a dc transfer, a noise run and an operating point
       of the buffer for each range

With these, CI is expected at about 164 CPU minutes, which leaves about 36 for the modes and
operating conditions (four condition corners, power-down and wake-up transients, the model's
transition fits) and the four leaves to be drawn.

The clean-clone CI run on commit 1664f79 (third drawing, the model with every state, att_core
signed on its RC extraction) took 32 min 38 s and 195.6 CPU minutes on 8 cores, above the
estimate. The additions cost about what was estimated: att_core's five RC benches took 2.7 CPU
minutes and the model bench 5.8 over its five corners. Most of the time sits in benches that did
not change, whose runs (from their files' times) took 73 CPU minutes in steps (105 runs), 35 in
main, 26 in offset and 18 in the crossings' supply bench. The third drawing did not slow them: one
steps run at tt, ngspice alone on this machine, took 44.2 s with the third drawing's extraction
and 66.7 s with the first drawing's. The earlier code was not rerun on this machine, so how much
of the rise over the README's earlier runs comes from the machine was not measured.

To bring CI within 30 minutes, ``make signoff`` runs the three configurations side by side, so the
short ones take the cores that the main configuration leaves idle near its end, and the crossings
print supply current only at the two fast and hot crossings, where it is highest (the other three
read 0.66 to 1.47 mA in that run), which saves three supply runs of about 3.7 CPU minutes each.
The clean-clone CI run on commit dabed32, which makes these two changes and no other, took 24 min
29 s and 163.1 CPU minutes on 8 cores, with the same verdicts and every figure of the first run
but main, which moved in its fifth digit (0.0820087 against 0.081996 dB at tt). The 32 CPU minutes
between the two runs are more than the 11 that the supply runs account for; the rest was not
isolated, so the CPU figure of one run carries an uncertainty of that order.

The run on commit e5de366, whose only change to a simulated netlist is the sorted capacitor order
(Design failures on the way, under Third drawing), took 24 min 10 s and 162.8 CPU minutes. That
order alone moved several figures: a trimmed offset at ff_hot from 0.21 to 0.32 mV (sample 8), the
offset at the ff_hot_lowv crossing from 0.46 to 0.64 mV, and model_gain at ss_hot from 0.0087 to
0.0038 dB, with no verdict changed. The offset search lands on the neighbouring code where two
codes nearly tie, so an offset figure carries about one DAC step (0.47 mV at the buffer input) of
such spread, and the model's fit at ss_hot moves with the solution of its block simulations. The
README and the datasheet give the figures of this run.

Running the common-mode loop in all 16 states (Common-mode loop in the attenuating states) takes
the stability bench from about 10 s to about 75 s a corner at tt. Over the ten corners of the
two whole-circuit configurations and the planted Miller fault's run of pm_buffer_fast, it is
estimated at 12 CPU minutes more, about 175 in all.
