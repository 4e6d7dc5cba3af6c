Design notes
============

Each note records a failure met while the first-cut cells were designed, with its cause and the fix taken.
Figures come from simulations at the corner named; each note says whether on the schematics with the kit's
estimated wire loads or with DIV1 extracted from its layout.

Level shifter
-------------

The first shifter biased its thin-oxide cascodes from a weak PMOS current source into a diode stack. With
the shifters driving the pump's switches and hold gate, the operating point of every assembly above a few
blocks failed to converge, and its two outputs switched 300 to 400 ps apart, so both UP switches were off at
once and the pump lost its UP charge. The shifter now has its cascode gates on vddl, so it holds no bias node,
and both outputs come from one latch node, the true output through two inverters and the complement through a
pass gate and an inverter. The outputs now lie within 52 ps of each other at slow, and a 500 ps input pulse
passes at slow (scratch transient of the cell into 40 fF). The latch still widens pulses by 150 to 300 ps,
equally on UP and DN.

The pulses at the pump in lock last 706, 964 and 541 ps at tt, slow and fast (pump bench on commit 1d48b83),
and the shifter is now what sets that. A 440 ps pulse from the PFD never reaches its output at slow, and a
535 ps one comes out as 519 ps (transients of the PFD and shifter cells), so the PFD's reset delay cannot be cut
below the shifter's smallest pulse. Four shifters whose both output edges come from pull-downs were tried on
scratch transients: series PMOS boosts timed from the latch, boosts gated by the outputs, a 3.3 V NAND
set/reset latch whose pull-downs switch themselves off once it flips, and outputs taken from both latch nodes.
None holds a 250 ps pulse. A thick-oxide NMOS with its gate at 1.2 V carries 40 to 55 uA/um at tt and 25 uA/um
at slow, against 188 and 133 uA/um for a thick-oxide PMOS at 3.3 V (DC sweeps, W/L 1/0.45), so each 0.45 um
stage with its load takes 100 to 170 ps, and a self-timed loop of three or four such stages ends the pulse
before the latch commits.

Two more shifters for UP and DN alone were drawn and benched with the pump. Neither is in the product.

- A shifter with its cascode gates on a 1.8 V bias made inside the cell, a PMOS mirror pulling the level node
  up and no latch. Its cascodes carry 4.3 times the current of a gate at vddl at slow, and it passes a 250 ps
  pulse at tt and 350 ps at slow. With it the pulses at the pump were 562, 803 and 411 ps at tt, slow and fast
  and the spur -84, -83 and -80 dBc. Its set branch pulls the mirror's diode node down to 0.3 V, and the
  falling edge waits for that node, which widens pulses by 50 to 100 ps. The charge gain fell from 264 to
  205 uA at tt, since it no longer stretches the difference of UP and DN as the latch does, so the pump's
  share rose from 166 to 179 fs and the smallest bandwidth at tt fell to 2.52 MHz against the 2.5 MHz row
  (model bench at tt).
- A shifter whose both input edges reach the cascode gates of the pull-downs through MIM capacitors from
  one-shots, beside the present structure for the DC state. The boost lifts the cascode gates to 2.1 to
  2.2 V at tt, and a 150 ps pulse passes at tt and fast, but its end edge still comes through the latch PMOS
  and the pulse grows by 170 to 185 ps; at slow a 147 ps pulse is lost. A boost taken through a resistor
  cancelled itself, because its node kicks down at the pulse's start and up at its end, and clamps between
  the two cascode gates never restored them, because the 1.0 V kick barely exceeds their threshold.

What is left is the latch's pull-up edge, and a lower swing at the pump's switches, which steer a current and
need only a few tenths of a volt to turn one side off.

Phase detector
--------------

The PFD was two kit flip-flops reset through a NAND and two inverters. Their clock-to-output edge gave 68, 118
and 45 fs of the jitter at tt, slow and fast (model bench, sign-off run of 0e64eae), the largest term after
the pump at slow. The PFD is now drawn as transistors on vddl. Each half has a node precharged while its clock
is low and discharged by the reset, the output is pulled low by a two-NMOS stack on the clock edge and released
through a PMOS on that node, and a 4u/2u inverter drives it. Its share is 25 and 44 fs at tt and slow (model
bench, schematic).

- The first version recharged its node whenever the clock was low, which ended UP on the reference's falling
  edge. Weak keepers, with only the reset pulling the node high, fixed that.
- With the keepers the detector can power up with UP or DN set, and the other input's next edge clears it. A
  weak pull-up to make the power-up state unique left the operating point without convergence, so the decks
  that start in lock force the reset node low, as they did for the flops.
- The model bench's pump decks then still stopped at tt with no whole pump cycle after the reference edge. The
  feedback's TSPC stage had come up half a cycle late, so fb rose about 1 ns after the reference, the PFD read
  that as a lagging feedback, and UP's only gap was about 300 ps before each reference edge, which the shifter
  swallows. Those decks now also start the TSPC stage's storage node high.
- The pump bench's timing deck had no operating point at tt when both its initial conditions were given,
  because the disarm NMOS fought the precharge PMOS while the reset was forced with the reference low. A PMOS
  gated by the reset now sits in series with each precharge PMOS, so the reset switches the precharge off.
- A 2 um disarm NMOS lengthened the pulse, since the reset line is driven by the long-channel delay stage. At
  1 um, with a 0.5 um reset-gated precharge, the on-time at tt is 637 ps against 702 ps (scratch deck).
- Held in a steady state at slow, this PFD kept the sign of the pump current only to about 0.5 ns of lead
  either way, and the loop could settle half a period off ("Phase detector range at slow"). The present PFD
  keeps the sign from -900 to +900 ps at tt, slow and fast (pump bench, row detector_sign).
- Its fb input is 4.0 to 5.0 fF against 2.6 to 2.8 fF for the flop (small-signal at tt), which raised the
  chain's share at slow from 98 to about 102 fs.

Reference sink of the bias cell
-------------------------------

The bias cell sinks the pump's 50 uA reference through an npn13G2. The pump's mirror diode puts that node near
2.4 V, above the transistor's BVceo, and avalanche current made the operating point of bias and pump together
fail. An sg13_hv NMOS cascode with its gate at vcc / 2 now holds the npn13G2's VCE under 1 V.

Tail bias line
--------------

Emitter-follower tails sit at VCE above BVceo, where their base current reverses. The vbn follower could sink
only 100 uA, so the reversed currents of about 70 unit tails could lift vbn. The follower's pull-down now
carries 0.5 mA.

Operating point of the whole core
---------------------------------

At DC the CML dividers sit at their balanced point, so the converter and the TSPC stage leave the PFD's
feedback clock at mid-rail, where the kit flip-flop has no defined state and the operating point diverges. The
loop bench gives ngspice a nodeset of 0 V on the converter output and on fb, the state a real divider powers
up in.

Transistor loop run time
------------------------

The whole core costs about 15 CPU-seconds a nanosecond at tt (a 12 ns run took 182 s), so the 0.6 us loop
would take about 2.5 CPU-hours a corner, over the 30 minutes allowed. The loop bench uses the two-run method:
a settling run with a behavioural oscillator and dividers fitted to the oscillator's transistor runs, and ten
reference cycles on transistors.

Calibration windows
-------------------

A first search procedure measured a neighbour after the divider trim, which the logic's timing budget of one
final window of 128 cycles does not allow. The trim now judges the binary search's final code on its own
count, and only the bank search keeps the nearer of the chosen code and its neighbour.

Oscillator
----------

- With its gate at vmid, the sg13_hv MOS varactor had its C-V step one threshold away from vmid. The gate now
  takes vtune, and its well side is biased from vmid through a replica follower, so the step lies within
  0.12 V of vmid at every corner.
- A core transistor's VCE reached 2.35 V at slow with a 10.5 kOhm base feed, above BVceo, and the transient
  stopped. Twelve unit tails, a 4.3 kOhm feed and 84 fF coupling fixed it.
- The first cut ran at 23 GHz, and wider bank switches were needed to keep the swing at code 0.
- The tail base and the varactor's well taps were open to the bias cell's noise in the jitter band. The
  tail base now has 3 kohm and 51 pF behind the mute switch (a 0.8 MHz corner), the well taps 9.6 pF each
  (0.15 to 0.75 MHz with the ladder), and the bias cell 9.6 pF on the divider that sets vmid, since vmid itself
  is a follower output of about 500 ohm. A 200 fF capacitor at the core's emitter node raised the frequency
  by 63 MHz at band 9 and 1.46 V, moved the lock points so that at tt the smallest gain at a lock point fell
  to 236.2 MHz/V and the smallest bandwidth to 2.68 MHz, and left the oscillator's noise no lower (51.7 against
  47.6 fs at the same lock vtune, model bench at tt). It was removed. At tt the tail line still carries
  6.7 Hz/rtHz of frequency noise at 1 MHz, most of the bias lines' 21.6 fs; a corner near 0.2 MHz needs
  about 14 kohm and a 53 mV drop, with start-up runs at every corner.

Varactor
--------

The first varactor network had two slices a side with their wells fed 1 V apart, so its summed C-V had a flat
stretch just below vmid. Lock points lie within about 0.5 V of vmid, so many of them fell on that stretch,
where the oscillator gain dropped far below the 300 MHz/V plan. The network now has four smaller slices a side
on well taps 0.42 V apart, from 0.03 V below to 1.23 V above vmid at tt, which spreads their steps evenly over
vmid +-0.6 V. The outer slices are 4 um wide and the inner ones 3.6 um, which lifts the gain near vmid +-0.6
V. The top tap lies 1.23 V above vmid, so the replica follower is 2 um long to lift vfol by 0.3 V. Its load
resistor is shorter and the ladder longer (6.6 uA at tt), which leaves 11 uA in the follower at slow.

The gain is taken as the local slope of the frequency over vtune in 0.1 V steps. It was measured in scratch
transient decks of the oscillator with its coil and 40 fF loads, with vbn and vmid taken from the bias cell's
operating point. At the band the search chose, the first network gave 118 to 427 MHz/V at tt (band 8), 204 to
366 MHz/V at slow (band 11) and 58 to 507 MHz/V at fast (band 4) over vmid +-0.6 V. The present network was
measured at every band whose frequency at vmid lies within 135 MHz of 15.6 to 16.4 GHz.

.. list-table:: Oscillator gain of the present network (MHz/V, schematic, scratch transient decks)
   :header-rows: 1

   * - Corner
     - Bands
     - vmid +-0.5 V
     - vmid +-0.6 V
   * - tt
     - 6 to 11
     - 271 to 383
     - 271 to 383
   * - slow
     - 10 to 14
     - 286 to 360
     - 249 to 360
   * - fast
     - 2 to 7
     - 278 to 383
     - 278 to 383

The vco bench gives 297 to 359 MHz/V at tt, 301 to 356 MHz/V at slow and 301 to 352 MHz/V at fast over the
bands it counts as selectable, with the band edges and overlap still met (runs of the vco bench by signoff
sim on the schematic).

First divider and its load DAC
------------------------------

- Loads of 10 to 80 um were too resistive for 22 GHz at slow. They were 96 um wide, and are 120 um since the
  block was drawn ("DIV1's top code on the extracted block").
- A DAC span with a ratio of 1.9 stopped the latch from self-oscillating at code 0. It is 1.6.
- Bit resistors of equal width lost monotonicity from contact resistance. Their lengths are corrected.
- The servo's inputs sit 0.2 V under vcc, with no headroom for an NMOS pair, so follower shifts were added.
- fso at a code moves about 1.6 times between slow and fast (5 to 19 GHz at slow, 15.6 to 31 GHz at fast),
  because the transistors' speed moves as well as the rppd. Every corner still reaches 16 GHz, at code 0 to 2
  at fast.

Feedback chain
--------------

- A two-VBE shift alone left the converter's NMOS gates at 1.4 V on a 1.14 V supply. An rppd tap after the
  second follower brings them to 0.85 V.
- The converter's 2u PMOS mirror dropped 0.88 V at slow and put the input pair in triode. It is 4u/0.13u.
- The TSPC stage gave a 57 % duty at slow. The third stage's PMOS is 3u.
- At the slow_cold crossing (ss, -40 C, both supplies low) the chain stopped dividing just above 11.25 GHz,
  a margin of 1.108 over half of DIV1's fso at code 63 where the chain_margin row asks for 1.1. The CML
  stages still divided at 12 GHz, and the converter was the limit. Its resistor tail carried 57 uA there, since
  the gate common mode falls with two cold VBE drops, and its 0.5u/1u threshold inverter left its output at
  0.29 to 1.16 V, so the output inverter reached only 0.72 V on a 1.14 V supply. The tail resistor is now
  2.5 um long (70 uA at slow_cold, 190 uA at tt) and the threshold inverter 1u/2u. The chain now divides
  12.12 GHz at slow_cold, a margin of 1.181 (chain bench, schematic cells with DIV1 extracted), at 0.04 to
  0.06 mA more from vddl. A larger output inverter (1.5u/3u) loaded the threshold inverter and did worse
  (under 12.5 GHz), and with a 2 um tail resistor ngspice found no operating point for the chain deck at
  slow_cold.
- The chain bench's bisection took four halvings between 11 and 35 GHz, 1.5 GHz steps, so at slow_cold it
  reported the nominal 11.0 GHz (1.071) for a chain that divided 11.25 GHz. It now takes six, 0.375 GHz
  steps, under the 10 % the margin row holds.
- DIV3 and DIV4 are cmldiv2_low, two latch units instead of three with the loads at 610 ohm. With one
  unit, DIV4's edge jitter went from 52 to 156 fs at tt and the chain's share of the jitter to about 61 fs,
  more than the 3.3 mW saved was worth. Larger converter inverters (2u/4u, then 4u/8u) raised its edge jitter
  at slow from 179 to 195 and then 535 fs, since the nodes still in transition at its crossing add their
  noise. Its second followers at half current took the slow_cold margin to 1.067, and its first followers at
  half current left the chain deck without an operating point at slow_cold.
- The TSPC stage's 0.5u/1u output inverter gives the chain's largest edge noise at slow, 399 fs a sample
  against 180 fs for the converter, and at 1.5u/3u it gave 297 fs (commit 1d48b83). It is back at 0.5u/1u.
  The sharper feedback edge moved the loop's static phase offset from 23 to 41 ps at tt and from 1 to 27 ps
  at slow (pump bench), and the largest phase error over the last 20 cycles of the loop bench at tt rose to
  43.3 ps against the lock row's 50 ps. The heavier load on its storage node also lowered the highest input
  the chain divides at slow_cold from 12.12 to 11.75 GHz, a margin of 1.102.

I/Q buffers and phase error
---------------------------

- I and Q sources that started from their peaks gave 1.8 degrees of error with no mismatch, since the HBTs'
  self-heating takes about 5 ns. Every bench source now starts at its common mode.
- The kit draws HBT mismatch per device, not per emitter area, so a pair of one device a side gave 1.5 to
  2 degrees rms. The buffer pair was eight Nx=1 devices a side.
- An input emitter follower added its own VBE mismatch and was removed.
- On the sampling edge the output that rises does so through its load resistor, and the input units whose
  collectors sit on it (the inn side of the I buffer) move that edge most: with eight units a side, one unit
  moved by one sigma gave 0.085 deg on the inn side against 0.005 deg on the inp side (contribution target at
  tt, DIV1 extracted). Fewer units were tried, on the view that each unit's own capacitance sets its skew.
  Four units a side lightened DIV1's outputs so much that fso at code 0 at fast rose to 13.26 GHz (the
  divider bench's fso run on a scratch netlist, DIV1 extracted), over the 13.2 GHz of row dac_bottom_fast.
  Six units a side keep both DAC rows, but one unit then gave 0.108 deg, so the group rose from 0.24 to
  0.27 deg rms: a unit's skew grows faster than the root of the count falls. More units would match better
  but load DIV1 further, and with eight fso at code 63 at slow was already down to 18.24 GHz against the
  18.2 GHz of row dac_top_slow. The pair has six units a side.
- The load resistor's own mismatch moves the rising edge in the same way. The loads are 20 um by 6.8 um,
  four times the area, and the tail is twelve unit instances with their own emitter resistors.

Charge pump
-----------

- UP and DN differed by 4 % from the drain voltages of the reference mirror. MP2 and MP5 were resized.
- Switch kickback on the cascode gates cut the charge gain to 73 %. The cascode gates carry 0.5 pF each.
- The hold switch let vtune move 106 mV with the pump fully on. It is 40 um wide.
- The DN source was mirrored 4.27 times from a 50 uA reference branch, so the branch's own devices reached
  the output with 4.3 times their noise power, twice the share of both output sources. The branch now copies
  the UP path at the full pump current (MP2 as MP5, MP12 as the UP cascode MP6, MN2 and MN1 as MN6 and MN5), and
  noise from MP1 and the bias cell's iref goes into UP and DN alike. The pump's output noise fell to 0.39 to
  0.42 of its power over 10 kHz to 100 MHz at tt, for 168 uA more from vcc.
- Widening the DN switches from 6 to 16 um, to give them the PMOS switches' gate charge, took the spur at tt
  from -65.7 to -59.3 dBc. The gates of each steering pair cross at mid-supply, so both switches of a pair are
  off for a moment, the UP steering node xu rises towards 2.2 V, and it returns that charge into vtune over
  about 400 ps. The PMOS switches' turn-on dip had partly cancelled that tail. A 50 fF capacitor on xd gave
  -60.3 dBc and 4 um DN switches -61.5 dBc. The DN switches stay at 6 um and the UP switches are 10 um instead
  of 16, which lowers their charge and shortens the time both are off: -65.7, -69.3, -75.0 and -79.2 dBc at
  16, 14, 12 and 10 um (pump bench at tt on edited netlists).
- After that the pump was still the largest share of the jitter, 166 and 177 fs at tt and slow (sign-off run
  of 0e64eae), and the figure of merit missed -235 dB at tt and slow. The noise power of the pump's sources
  grows with their current and the detector gain with the current itself, so the pump's current path is now
  three copies of that cell (m=3 on every source, cascode, switch, the dump buffer, its capacitors and the
  hold switch), 651 uA at tt, and the filter has three of each resistor and capacitor in parallel, a third of
  R and three times C1 and C2. The loop's poles and zero stay where they were. The pump's share at slow fell
  from 163 to 92 fs with the drawn PFD, and the loop bench's power rose by 3.4 mW. The shifters now drive
  three times the gate load, which widens their pulses, so the charge gain at slow rose 3.46 times instead of
  three and the largest bandwidth at slow is 5.47 MHz against the 6 MHz row. The spur at slow is -66.2 dBc
  against -72.2 with one copy (pump bench).

Bench windows
-------------

- The chain bench measured its division ratio from 1 ns on, and at slow the chain takes up to 2 ns to lock
  onto an 11 GHz input, so it read 0.984. It now measures from 2.5 ns and reads 1.00001 at slow.
- The iq bench's one-deck trim measured fso over 1 ns with the input common mode 0.15 V lower than the
  oscillator's outputs, and chose code 37 at slow where the shared trim deck chose 59. Its trim runs now take
  the length, step, loads and common mode of the shared deck, and it chooses 59 at slow.
- The divider bench's input sweep stopped the transient with a time step too small at 2 GHz at tt and fast,
  far below the 13 GHz that the row needs. The sweep now stops at 6 GHz, which is then reported as the lower
  edge.
- The loop bench's transistor run took its reference timing from a run with no reference, in which the
  phase detector's stuck DN pulse moved vtune, so the run started 53 ps off instead of 100 ps. The first run
  now has a reference at a trial phase, and the second shifts it by the error seen at the first edge after
  start-up.

Control logic
-------------

Icarus Verilog rejected a failure code assigned from a conditional expression of two enum values, since the
result needs an explicit cast there. The assignment is now an if and else. Yosys (read_slang) warned of a
missing asynchronous load value for a variable declared inside the clocked block with its asynchronous reset,
so the step's next code is now a continuous assignment outside the block.

The first sequencer started a count whenever its settle wait ended. When en was deasserted or a recalibration
was requested during a long window, the new trim started its first window while the counter was still running
the old one, took the old window's count as its own, and trimmed to code 31 instead of 38 at tt (logic bench,
en cut during the band search's final window). The sequencer now waits until the counter is idle before it
starts a window.

In the railed-vtune case the loss comes from two late reads before vtune crosses vcc - 0.6 V, because the
phase error outgrows the window while vtune is still rising. The bench therefore checks that high is asserted
within 5 us of the loss rather than at the loss.

A count window in which cnt_clk gave no edge first ended the calibration with a timeout failure, while the
search procedure that every bench uses reads a stopped divider as a count of 0 and steps on. Mismatch sample 7
stops DIV1 at codes 0, 3 and 4, so a die whose trim stepped onto such a code would have failed on the chip and
passed on the benches. The counter now returns a count of 0 when its timeout (still counted in clk) runs out,
the search reads it as too slow, and only a search that keeps a stopped code fails (codes 2 and 4). The logic
bench replays every search of the logic through the Tcl procedure on the counts that the logic read, and the
two agree on all 189 searches of the bench (``make logic`` on the tree committed as 0cb8e61).

With signals made public to the bench, two Verilator models alive at once crashed in Verilator's scope table
when destroyed (first a hang on a mutex, then a segmentation fault in a debug build). The bench keeps one model
at a time.

Lock and tuning windows
-----------------------

The lock window is set from the PFD's own pulse in lock. With the pump's static offset at its top value of
41 ps, the longer of UP and DN lasts 0.40 ns at fast, 0.55 ns at tt and 0.76 ns at slow, almost all of it the
reset delay of the kit flip-flops and inverters. The window is made of kit delay gates on the same supply, so
it scales with that pulse over the corners and is set to about 1.4 times it. This leaves at least 160 ps
between the in-lock pulse and the window at every corner, and a phase error of 420 ps or more of either sign
always reads late. A slip passes through every phase, so it always reads late. The figures in this section
come from the lockwin and vtwin benches run by signoff sim on the schematics.

- Two dlygate4sd3 cells gave a window of 624 ps at tt against a 549 ps pulse in lock. The flip-flop's clock
  path is about 100 ps slower than its D path, so the window falls that far short of the chain's delay. A
  dlygate4sd2 was added, which gives 782 ps.
- The first lockwin bench ramped the phase in 5 ps steps over 200 cycles with a 5 ps time step and took 586
  CPU-seconds at tt. It now brackets the threshold in 25 ps steps, resolves it in 2.5 ps steps, and stops each
  run once late is set. It takes 66 to 88 CPU-seconds a corner, the hold check included.
- The bench's hold check first expected late one reference edge after a 1 ns phase error, and read it as
  not held at slow. There the pulse is sampled 1.2 ns after it rises, so the sample reaches the flag only at
  the second reference edge. The check now starts after the second edge.
- The tuning window comparator first tied its ladder centre to vmid. The bias cell's vmid moves with mismatch
  (31 mV sigma over 5 samples at tt), which gave both thresholds a sigma of 13 to 14 mV. With the ladder on
  vcc alone the sigma is 4 to 5 mV.

Model bench
-----------

- The pump's net charge was first integrated over fixed windows of one reference period from a quarter
  period before each reference edge. The pulses at up_h start 0.83 ns after refb at tt and last about
  0.67 ns, so the window cut every pulse and the charge did not rise with the feedback's lag. Each cycle's
  charge is now taken over one period from 0.4 ns before its first switch edge.
- The pump's charge per cycle falls from 310 fC to under 5 fC over its first six cycles after the operating
  point, far more than the 8 fC that 20 ps of lag moves it. The sweep now runs eight cycles at zero lag before
  the offsets move, and a cycle counts only when its lag has held for two cycles.
- The edge current of a CML divider taken from the operating point with its ports held at the crossing was
  5 to 50 uA, because the master latch, which is not a port, settles to its balanced point there. That put
  1 ps of jitter on each divider. The drive current is now the current into the load, read through a 0 V
  source in the transient, plus the stage's own output capacitance from an AC run at the held point times
  the slope.
- One deck holding all thirteen stages had not finished after two CPU-minutes, while each stage
  alone takes 0.2 s, so the stages now run one deck each.
- The bias lines' noise is taken from the oscillator deck itself. Seven 2 ns runs push a DC current into
  each line in turn (the tail base, the four well taps, the core's base feed) and read its frequency
  sensitivity from 1 ns on; a line that moves by less than 2 mV is an error. At each of the 16 held points of
  the cycle, .noise of a controlled source that sums each line's voltage times its sensitivity gives the
  frequency noise of the lines together, so lines fed from one source add with their correlation. The core
  pair's own low-frequency noise reaches the frequency through no bias line and is not in this source.
- A check that each CML stage's master latch is held at least 100 mV from balance at its noise point first
  overwrote two of the bench's globals and stopped it ("'shiftp' is not a finite number"). It is now a
  procedure. The latches are held 272 to 347 mV apart at every corner, and DIV2 reads 11.9 pA/rtHz, the latched
  value.
- Tuning curves taken from a ramp of vtune at 0.13 V/ns read 9 to 25 MHz below held runs at the same vtune,
  while a held run of 10 ns at fast showed no drift of its own (15.7343 to 15.7349 GHz from 1 ns to 9 ns). The
  varactor lags the ramp, so each ramp now ends with vtune held, and its points are moved back by the shift
  that the held end shows. The lag is not of first order. After a ramp stops, the frequency jumps within
  0.25 ns and then creeps up by about 5 MHz/ns for more than a nanosecond, so the shift is only a first
  correction.

DIV1 matching and trim range
----------------------------

The table of this section was made on the schematic before DIV1 was drawn and moved DIV1's units only. It is
superseded by the table in "I/Q error under mismatch", made on the extracted DIV1 with the oscillator's
outputs and the I/Q buffers.

The contribution of each matched group of DIV1 to the I/Q error and to fso is measured by the contribution
target (`make contribution CODE=... BAND=... CORNER=tt`). One unit of a group is moved by one sigma of the
kit's mismatch while the rest stay nominal, and DIV1 is driven by the oscillator at the given code and band.
An npn13G2 is moved by a copy of the kit's subcircuit at area factor 1.1, since the kit draws one area factor
for each instance with a sigma of 10 % whatever its Nx. An sg13_hv PMOS is moved either by a gate source of
one sigma of the kit's threshold mismatch (4.5 mV um over the root of the gate area) or by 3 nm of channel
length, which the kit draws once for each instance whatever its number of fingers. The skew is the mean
deviation of the I-to-Q delay from 90 degrees at DIV1's outputs, and the fso shift is read at the same code
with the oscillator muted.

.. list-table:: One unit moved by one sigma at tt, schematic (first build at code 39, committed build at code 35)
   :header-rows: 1

   * - Group
     - First build
     - fso shift (MHz)
     - I/Q skew (deg)
     - Unit arrays
     - fso shift (MHz)
     - I/Q skew (deg)
   * - clock pair, master and slave
     - one Nx=2 a side
     - +1113, +1113
     - +0.27, -0.27
     - four Nx=1 a side, each over 140 ohm
     - +143, +143
     - +0.04, -0.04
   * - data pair, master and slave
     - one Nx=2 a side
     - +9, +9
     - +0.12, -0.08
     - two Nx=1 a side
     - +4, +4
     - +0.06, -0.06
   * - latch pair, master and slave
     - one Nx=2 a side
     - -121, -121
     - -0.12, +0.13
     - two Nx=1 a side
     - -60, -60
     - -0.07, +0.06
   * - tail, master and slave
     - two Nx=6 a latch
     - -19, -19
     - +0.11, -0.11
     - six Nx=2 a latch
     - -7, -7
     - 0.00, 0.00
   * - PMOS load threshold, I and Q
     - one 96 um device a side
     - -5, -5
     - -0.03, +0.04
     - one 96 um device a side
     - -6, -6
     - -0.03, +0.03
   * - PMOS load length, I
     - not moved
     -
     -
     - one 96 um device a side
     -
     - -0.35
   * - DAC replica threshold
     - one 4 um finger
     - +100
     - 0.00
     - one 4 um finger
     - +107
     - 0.00

Summed over every unit of both latches, the first build's HBTs give 0.67 degrees rms of skew at DIV1's
outputs, and the clock pairs carry 65 % of that variance. The unit arrays bring the HBTs' share down to 0.29
degrees rms. The first table moved the loads' threshold only. Their channel length, drawn once for a 96 um
device with 24 fingers, gives 0.70 degrees rms over the four loads, 85 % of what is left. Loads split into
units would cut that share, but the split that was tried lost the division range at slow (see below), so the
loads stay single devices and their length is the largest open contributor. The clock pairs also set most of
fso's spread, so they have four units a side and a 140 ohm resistor under each unit.

Failures met while this was done:

- Driven by the oscillator, the first build gave 3.60 degrees at worst over the 20 samples at tt, with 4
  over 2 degrees (`signoff sim signoff/pll.toml iq --corner tt`, schematic). The pending row's 8.45 degrees
  had the old trim rule and a 0.4 V drive.
- With KLU, the transient's operating point failed in 10 of those 20 samples, with a time step too small at
  the initial point in the bias cell while the oscillator was muted. The iq deck uses the default solver,
  under which every sample starts.
- Unit arrays alone (pairs split into Nx=1 units, no emitter resistors) raised fso at a code, so the divider
  bench trimmed code 32 at tt, 57 at slow and 2 at fast, leaving no codes to spare at fast. In 12 samples at
  tt their I/Q error still reached 3.33 degrees, and the trimmed code ran from 15 to 42 against 32 nominal.
- Over 19 samples at tt with the oscillator muted, fso at code 34 had a spread of 9.9 % rms without the
  clock units' emitter resistors and 7.2 % with them, from 0.905 to 1.16 of the nominal. One sample without
  them did not oscillate at code 34. The resistors cut the fso shift of a 5 mV input offset from 1.4 % to
  0.26 %, and lower fso at a code by about 6 %. A 5 mV offset at DIV1's inputs gives 0.5 degrees of skew
  whatever the resistors.
- With emitter resistors, the DAC's step raised from 311 to 427 ohm and single 96 um loads, the trimmed code
  ran from 25 to 41 against 36 nominal at tt and every trim reached its tolerance, but the I/Q error reached
  2.77 degrees (sample 11), with 5 of 20 samples over 2 degrees. In sample 11, rerun at its code with no
  mismatch in DIV1 it gave 0.85 degrees at DIV1's outputs, and with none in DIV2, the dummy divider and the
  buffers 2.06 degrees, against 2.19 degrees as drawn. That pointed back into DIV1 and to the loads' channel
  length.
- Loads split into 12 um units with three fingers each moved the trimmed code at tt from 35 to 47, since an
  odd finger count adds drain area. Six 16 um units of four fingers a side have the drain area of the single
  device, but still moved the code to 45, and with the DAC's reference lowered to match, the divider bench at
  slow divided only from 13.64 GHz at code 51 (12.50 GHz with a 1.62 kohm reference), against the 13 GHz row
  and 6 GHz with single loads. Their I/Q error over 20 samples at tt reached 2.71 degrees (sample 13), with 4
  over 2 degrees, so the split gained little against the whole error, in which the buffers added up to 1.3
  degrees in one sample. The loads were returned to single 96 um devices.
- The committed DIV1 (unit arrays, emitter resistors, single loads, a 1.79 kohm reference and a 427 ohm step
  for a span of 1.85) trims code 35 at tt, 51 at slow and 16 at fast in the divider bench.
- Under `signoff sim` the divider bench read 13.50 GHz as the lowest divided input at slow (code 51), where
  `make sim` read the 6 GHz floor with the same fso. The waveforms at 12 to 13.5 GHz show correct division
  once locked, but DIV1 with its emitter resistors takes up to 1.6 ns from start-up to lock at slow, past
  the 12 input cycles the sweep allowed to settle, so numerical noise decided the edge. The sweep now settles
  for 24 input cycles and judges the next 16.
- At a span of 1.85 the latch still self-oscillates at code 0 at every corner (2.94 GHz at slow, 5.52 GHz at
  tt, 11.48 GHz at fast, divider bench).

.. list-table:: Committed DIV1, schematic (`signoff sim` of the divider and iq benches, `signoff run` of the drawn divider's configuration for the div1 bench)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - trimmed code (divider bench)
     - 35
     - 51
     - 16
   * - divided input range at 300 mV, worst of the code and its neighbours (GHz)
     - 6.00 (search floor) to 29.27
     - 6.00 (search floor) to 23.75
     - 6.00 (search floor) to 36.64
   * - fso at code 0 and code 63 (GHz)
     - 5.52, 23.45
     - 2.94, 18.52
     - 11.48, 30.73
   * - DIV1 supply current (mA)
     - 6.00
     - 6.74
     - 5.27
   * - I/Q error at the buffers, no mismatch (deg)
     - 0.007
     - 0.019
     - 0.020
   * - I/Q error at DIV1's outputs, div1 bench (deg)
     - 0.028
     - 0.032
     - 0.030

Layout of DIV1
--------------

DIV1 is drawn by a Magic script (``make layout``, GDS in ``build/gds/div2iq.gds``). The npn13G2 units are the
kit's own cell from its primitive library, and the sg13_hv loads and rppd resistors are the kit's KLayout
PCells at the schematic's sizes (120 um, 0.4 um, 24 fingers of 5 um; 4 um by 1.9 um and 6 um by 2.5 um, no
bends). Every
cell is read into Magic as a read-only GDS cell, so its layers pass to the output unchanged.

The master latch is drawn on the left and the slave latch on the right, as mirror images about the block's
vertical centre line. Each latch has its devices in rows, from the top:

.. list-table:: DIV1 rows, one latch (columns counted from the centre line)
   :header-rows: 1

   * - Row
     - Devices
     - Arrangement
   * - loads
     - two sg13_hv PMOS, n-well taps beside them
     - the load on the in or qn output nearer the centre
   * - switching quad
     - data and latch pairs, eight units
     - Q1 Q3 Q4 Q2 Q2 Q4 Q3 Q1 (Q9 Q11 Q12 Q10 in the slave), so each pair shares one centroid
   * - clock pairs
     - eight units, each over its own 140 ohm emitter resistor
     - Q5 Q6 Q6 Q5 twice (Q13 and Q14 in the slave), common centroid
   * - tails
     - twelve units as two rows of six, each a schematic instance of its own
     - the two tail resistors' units alternate by column
   * - tail resistors
     - two 6 um by 2.5 um rppd
     - under the second and fifth tail columns

The clock pairs carry most of the skew and fso spread in the contribution table above, so they are common
centroid. The data and latch pairs are common centroid too, since that costs nothing in one row. The tails
contribute no skew and are only interleaved. Every device stub runs straight up or down to horizontal
Metal4 tracks between the rows, so no wire of a latch jogs. The Metal4 tracks of the four outputs between
the quad and the clock rows serve both latches and run the full width. Each lies between two
vcc shield tracks, so every output sees the same neighbours, and each output reaches its pin on a Metal5
strap 0.4 um wide and 33.8 um long. The base stubs of the quad run down to their output's track, so a
deeper track carries more capacitance (about 0.3 fF a micrometre). From the top the tracks are qn, in, ip
and qp, which gives the I pair and the Q pair the same summed depth and the same wiring capacitance. The I straps (ip, in) mirror the Q straps (qp, qn). The clock tracks
(inp, inn) run the full width with their pins at the centre line, and each clock net has its four taps of
each latch at the same mean distance from the centre.

.. list-table:: DIV1 ports on the drawn block
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ip, in, qn, qp
     - Metal5
     - top edge, in this order from the left
   * - vcc
     - Metal4
     - top bus, centre
   * - vg
     - Metal2
     - gate line above the loads, centre
   * - inp, inn, vbn
     - Metal4
     - full-width tracks, centre
   * - gnd
     - Metal1
     - bottom bus over the substrate tap, centre

The block measures 121.1 um by 77.3 um (9,369 um2 as signoff reports it). It is the layout of DIV1 in both
sign-off configurations (the layout key of ``signoff/div2iq.toml`` and of DIV1's cell in ``signoff/pll.toml``),
so DRC, LVS and extraction run on every sign-off run, and every bench that uses DIV1 simulates the netlist that
signoff extracts from it, with capacitance only. LVS compares against ``cells/div2iq.sch``, which no longer
carries estimated wire loads: signoff refuses ideal elements, and the extraction now gives the wiring. Benches
run outside signoff take the same extracted netlist (``make netlists`` calls ``signoff extract``). The wiring
capacitance below is summed over every coupling of each net (``signoff extract`` of the present layout, and
of commit eb5d03e for the earlier track order with in above qn); the estimates are those the schematic carried
before the block was drawn.

.. list-table:: DIV1 extracted wiring capacitance (fF)
   :header-rows: 1

   * - Net
     - Drawn
     - Earlier track order
     - Former schematic estimate
   * - ip, in
     - 46.3, 45.5
     - 46.3, 44.6
     - 5, 5
   * - qp, qn
     - 47.1, 44.7
     - 47.1, 45.6
     - 5, 5
   * - inp, inn
     - 21.5, 22.5
     - 21.5, 22.5
     - 5, 5
   * - vg
     - 70.2
     - 70.2
     - 10
   * - vbn
     - 36.4
     - 36.4
     - 5

Each output carries about nine times the estimated wire load. About 22 fF of it is to vcc, of which the
shields add about 11 fF, and 6.2 fF couples the two outputs of one latch, along the two load tracks.

The first drawing (96 um loads of 4 um fingers, 6 um by 4 um tail resistors, the load DAC of the schematic)
was run in the div1 bench on the extracted block and on the schematic at each corner (``signoff sim``, with a
scratch configuration for the extracted block). The I/Q error stayed far under its 0.5 degree row, but the
output load lowered fso at a code, so the trim moved up by 15 codes at tt and landed on the DAC's last code at
slow. No code was left there for mismatch, which moves the trimmed code as far as the corners do. The next
note gives the mend.

.. list-table:: div1 bench, first drawing extracted against the schematic
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - trimmed code, extracted
     - 51
     - 63
     - 31
   * - trimmed code, schematic with its estimated wire loads
     - 36
     - 51
     - 18
   * - I/Q error at DIV1's outputs, extracted (deg)
     - 0.048
     - 0.053
     - 0.056
   * - I/Q error at DIV1's outputs, schematic (deg)
     - 0.012
     - 0.023
     - 0.010

The figure ``doc/plots/div2iq_layout.png`` (``make layout-plot``) shows the block as drawn at commit 5a31fa7.

Failures met while this was done:

- The first substrate tap was a 0.5 um strip of Magic's ptap contact type alone, and the kit's deck gave 704
  Cnt.c and 704 Cnt.g2 errors. Magic draws Activ and pSD on that type's own area, so every cut sat on the
  Activ edge. The tap now has ptap diffusion painted 0.2 um around the contact area.
- Against the schematic netlist as written, LVS refused to run because of the cap_cpara instances, so the
  checks used a scratch copy without them.
- The first wiring had the four output tracks next to each other, so qn ran between in and ip while qp had
  one output neighbour. With the tracks 1.8 um apart and no shields, the outputs carried 39.5 to 41.0 fF,
  with 3.7 to 3.8 fF of coupling between I and Q outputs. Shields 0.6 um wide at 0.6 um from output tracks 0.6 um wide removed that
  coupling and made the neighbours equal, but raised the outputs to 51.8 to 54.1 fF. With the output tracks
  0.4 um wide and 1.05 um from the shields, the outputs carry 43.0 to 45.5 fF.

DIV1's top code on the extracted block
--------------------------------------

Row dac_top_slow asks for fso of at least 18.2 GHz at code 63 at slow, so that the slowest mismatch sample
still trims to 16 GHz there. On the schematic with its 5 fF estimates it gave 18.52 GHz. On the first drawing,
extracted, it gave 15.05 GHz: each output carries about 45 fF of wiring instead of 5. The attempts, each run
by ``signoff sim`` of the divider bench (or, where marked, ngspice on the extracted netlist with sizes edited
in it), at slow:

1. The load DAC moved up: fixed leg 25.4 k instead of 31.6 k and 440 ohm bit units instead of 427, a span of
   2.09. Code 63 gave 16.48 GHz. The load-gate voltage vg sat at ground: the loads could go no lower in
   resistance. A sweep of vg on the extracted netlist gave 16.48 GHz at 0 V and 13.2 GHz at 1 V, with the
   differential swing falling to 78 mV at 0 V; the schematic block reached 20.3 GHz at 0 V.
2. Wider load fingers alone, 5 and 6 um instead of 4 (edited netlist, the DAC replica widened to match):
   16.20 and about 15.2 GHz. The drain capacitance grew with the width, and the swing collapsed at the lower
   load resistance with the same tail current.
3. Wider fingers with more tail current (edited netlist, vg swept): with 5 um fingers and the tail resistors
   cut from 4 um to 2.5 um long, DIV1 draws 9.9 mA at slow instead of 6.7, and gives 18.73 GHz at vg = 0 and
   18.24 GHz at 0.2 V, with 124 to 140 mV of single-ended swing. With 6 um fingers and 9.6 mA the oscillation
   died below vg = 0.4 V. The 5 um fingers and 2.5 um tail resistors were drawn (the layout grows 1 um in
   height), the DAC replica took a 5 um finger, and the DAC was centred again: fixed leg 23.0 k, 310 ohm bit
   units, span 1.85, as before the layout.

The third gives, on the drawn block (commit eb5d03e, ``signoff sim`` of the divider bench): trimmed codes 35,
51 and 16 at tt, slow and fast, as on the schematic; fso at code 63 of 18.29 GHz at slow (row at least 18.2)
and at code 0 of 12.00 GHz at fast (row at most 13.2); DIV1's current 8.8 mA at tt instead of 6.0, about
9 mW more from the 3.3 V supply. The top code at slow has about 0.5 % over its row.

I/Q error under mismatch
------------------------

The oscillator's output followers drive DIV1's clock pairs through 0.5 pF cap_cmim capacitors, and a
1.9 kohm rppd holds each clock input at a reference. The reference is a replica follower, one npn13G2 unit
with its base on vcc over one pull-down unit, bypassed by 216 fF, so the clock inputs sit one VBE under vcc
as the followers' emitters do (vcc - 0.83 V at tt, the base current's drop included). The coupling keeps the
followers' VBE offset off the clock pairs, where each millivolt of offset had moved the skew by 0.17 deg
(extracted bench at tt, in the review of the release candidate). Each
follower is three npn13G2 units over eight pull-down units of 0.25 mA, each unit over its own rppd, so a
follower carries 2.0 mA instead of 1.25 mA. The oscillator with DIV1 and its loads draws 1.83 mA more from
vcc at tt, 6.0 mW (scratch transient of the iq deck's circuit). The divider bench still drives DIV1 from its own source with a common mode of vcc - 0.85 V.
The reference puts the clock inputs 17 mV above that at tt, 39 mV above at slow and 20 mV below at fast
(operating point of the iq deck, scratch runs), where the followers' DC coupling had put them about 100 mV
above it once the oscillator ran. The coupling settles in about 1 ns (C60 with R60), and the iq bench reads
from 2 ns to 3 ns: read from 5 ns to 6 ns instead, the skew moved by 0.03 deg with no mismatch and by
0.08 deg in the second draw's sample 20001 (scratch runs of the bench).

DIV1's tails are drawn in the schematic as the twelve units a latch that the layout holds. With Nx=2 tails
in the schematic, the extraction held each side of each data and latch pair as one nx=2 instance, so two
drawn units took one mismatch draw; it now keeps all 56 units as instances (tcltest case div1-2 counts them
against the layout's npn13G2 cells). The I/Q buffers have six input units a side, twelve unit tails and
loads of four times the former area (see "I/Q buffers and phase error").

Sensitivities are measured by the contribution target (``make contribution CODE=33 BAND=9 CORNER=tt``).
One instance of each side of each matched group is moved by one sigma of the kit's mismatch while the rest
stay nominal, and the oscillator drives DIV1 and its loads at the given code and band. An npn13G2 is moved
by a copy of the kit's subcircuit at area factor 1.1, an sg13_hv PMOS by one sigma of its threshold or by
3 nm of channel length, and an rppd by one sigma of the kit's r3_cmc mismatch on its length. The extracted
DIV1 renames its devices, so the target finds them by their nets. The skew is the mean deviation of the
I-to-Q delay from 90 deg on the rising edges at the sampler. A group's share adds, over its sides, the
instance count times the square of one instance's skew.

.. list-table:: One instance of each side moved by one sigma, rising-edge skew at the sampler, tt, code 33,
   band 9, DIV1 extracted (make contribution on the committed circuits)
   :header-rows: 1

   * - Group
     - Instances, each side
     - Skew of one instance, each side (deg)
     - rms (deg)
     - Share (%)
   * - oscillator followers
     - 3, 3
     - -0.016, +0.018
     - 0.042
     - 0.6
   * - oscillator pull-downs
     - 8, 8
     - +0.030, -0.030
     - 0.120
     - 4.8
   * - pull-down resistors
     - 8, 8
     - +0.000, -0.000
     - 0.001
     - 0.0
   * - coupling resistors
     - 1, 1
     - +0.005, -0.005
     - 0.007
     - 0.0
   * - DIV1 master clock pair
     - 4, 4
     - +0.047, -0.069
     - 0.167
     - 9.3
   * - DIV1 slave clock pair
     - 4, 4
     - -0.053, +0.067
     - 0.171
     - 9.8
   * - DIV1 clock resistors
     - 8, 8
     - +0.007, -0.007
     - 0.028
     - 0.3
   * - DIV1 master data pair
     - 2, 2
     - +0.052, -0.016
     - 0.077
     - 2.0
   * - DIV1 master latch pair
     - 2, 2
     - -0.100, -0.028
     - 0.147
     - 7.2
   * - DIV1 slave data pair
     - 2, 2
     - -0.068, +0.016
     - 0.098
     - 3.2
   * - DIV1 slave latch pair
     - 2, 2
     - +0.064, +0.048
     - 0.113
     - 4.3
   * - DIV1 tails
     - 12, 12
     - -0.006, +0.006
     - 0.027
     - 0.2
   * - DIV1 load threshold
     - 24, 24, 24, 24
     - -0.007, -0.004, +0.004, -0.007
     - 0.058
     - 1.1
   * - DIV1 load length
     - 24, 24, 24, 24
     - -0.021, -0.005, +0.016, -0.010
     - 0.142
     - 6.7
   * - I buffer input units
     - 6, 6
     - +0.025, -0.108
     - 0.271
     - 24.5
   * - I buffer tails
     - 12
     - +0.008
     - 0.029
     - 0.3
   * - I buffer loads
     - 1, 1
     - +0.011, -0.044
     - 0.045
     - 0.7
   * - Q buffer input units
     - 6, 6
     - -0.035, +0.103
     - 0.267
     - 23.8
   * - Q buffer tails
     - 12
     - -0.008
     - 0.028
     - 0.3
   * - Q buffer loads
     - 1, 1
     - -0.010, +0.044
     - 0.045
     - 0.7
   * - DIV2 input followers
     - 1, 1
     - -0.016, -0.016
     - 0.023
     - 0.2
   * - dummy input followers
     - 1, 1
     - -0.004, +0.026
     - 0.026
     - 0.2

The groups sum to 0.548 deg rms. The buffers carry 50 % of the variance (their input units 48 %), DIV1
44 % (its clock pairs 19 %, data and latch pairs 17 %, loads 8 %) and the oscillator's outputs 5 %. The skew
with no mismatch is 0.050 deg at the sampler and 0.042 deg at DIV1's outputs.

The attempts were judged on the sign-off's 20 samples at tt (seeds 1 to 20), each by the iq bench in
ngspice on that sample's header, with DIV1 extracted and the other cells of commit ce7173e, so that the
draws of the first row hold for every row until a change adds devices. The sigma is that of the
rising-edge skew over the samples.

.. list-table:: I/Q error under mismatch, 20 samples at tt
   :header-rows: 1

   * - Circuit
     - Worst rising (deg)
     - Samples over 2 deg
     - Sigma rising (deg)
     - Worst falling (deg)
     - Sigma falling (deg)
   * - commit ce7173e (its sign-off run)
     - 2.04 (sample 9)
     - 1
     - 1.02
     -
     -
   * - attempt 1: coupled followers, replica, 2.0 mA a follower
     - 2.03 (sample 15)
     - 1
     - 0.76
     - 1.89
     - 0.71
   * - attempt 2: follower and pull-down units, buffer tails as units, buffer loads of four times the area
     - 1.28 (sample 5)
     - 0
     - 0.48
     - 1.66
     - 0.66
   * - attempt 3: four buffer input units a side, DIV1's tails as units
     - 1.21 (sample 13)
     - 0
     - 0.49
     - 1.11
     - 0.60
   * - attempt 4: six buffer input units a side, DIV1's output tracks reordered
     - 1.10 (sample 7)
     - 0
     - 0.39
     - 1.10
     - 0.53

On the committed circuits ``signoff sim`` of the iq bench at tt gives the figures below. The bias cell has
changed since commit ce7173e, so these draws differ from those of the attempts.

.. list-table:: I/Q error under mismatch on the committed circuits (signoff sim, iq bench, 20 samples at tt)
   :header-rows: 1

   * - Draw
     - Worst rising (deg)
     - Samples over 2 deg
     - Sigma rising (deg)
     - Worst falling (deg)
     - Sigma falling (deg)
   * - the sign-off's seeds
     - 0.96 (sample 4)
     - 0
     - 0.43
     - 0.99
     - 0.48
   * - second draw (``--seed 2``)
     - 1.78 (sample 20005)
     - 0
     - 0.75
     - 1.77
     - 0.65

Over the 40 samples the rising-edge sigma is 0.61 deg, against 1.14 deg over 40 seeds of commit ce7173e
(review of the release candidate), so the aim of 0.5 deg is not reached by design. With no mismatch the error is 0.057 deg at tt, 0.046 deg at slow and 0.067 deg at fast, and
the trim reaches its tolerance in every sample (codes 23 to 41).

Failures met while this was done:

- On the extracted DIV1 the contribution target moved nothing: its instance names are gone there, and the
  extraction writes the model as npn13g2, which the target's case-sensitive match missed. The target now
  finds each instance by its nets and matches the model in any case.
- The former table, on the schematic with DIV1 alone, named DIV1's loads. On the extracted block driven by
  the oscillator, the followers' single Nx=2 instances carried 42 % of the variance through the clock's DC
  offset at DIV1's input (review of the release candidate), which the coupling removes.
- With the coupling in place, the single Nx=8 pull-downs carried 26 % of the variance (0.33 deg), since a
  follower's slew on its falling edge follows its pull-down current. Eight unit instances cut that to 0.12 deg.
- Four buffer input units a side raised fso at code 0 at fast over row dac_bottom_fast (see "I/Q buffers and
  phase error"), and were set to six.
- With no mismatch the skew was 0.21 deg at the sampler, since the Q outputs carried 1.8 fF more wiring than
  the I outputs (their tracks lay one step deeper). 0.9 fF added to each I output in a scratch netlist gave
  0.08 deg, and 1.7 fF and 1.55 fF added to in and qn, which evens each pair's two outputs, left 0.21 deg.
  The in and qn tracks were swapped, which evens the I and Q pairs: the skew with no mismatch is now 0.05 deg
  (iq bench at tt, scratch netlist with the other cells of commit ce7173e).
- The iq bench's first read of the clock's offset asked nutmeg's meas for v(inp,inn), which it does not
  accept, so every sample failed. The difference is now a vector of its own.
- On the committed circuits the iq bench's operating point failed at slow (gmin and source stepping, at the
  bank search's band 12), although the deck converged with either the former oscillator or the former
  buffers. Like the loop bench, the iq and div1 benches now rerun a run whose operating point fails, first
  with gmin at 1e-11 S and then with 1 Gohm from every node to ground. At slow the first of these converges
  and gives 0.046 deg; at tt and fast, and in all 40 samples, the plain set converges.

Loop benches
------------

- The transistor runs started with the phase detector's DN flip-flop set, since the operating point
  leaves the kit flip-flops in either state and a nodeset does not hold them. DN pulled vtune down from
  the first picosecond (0.25 V at tt before the first edge), so the ten-cycle run measured its recovery
  rather than its answer to the lead. The PFD's reset node is now held low at the operating point, so
  both flip-flops start cleared.
- The feedback chain starts by self-oscillation, and its first cycle at tt is 1.75 ns long. A reference
  placed 100 ps ahead of the first feedback edge is therefore 150 ps late by the second. The reference
  now has one edge on the first feedback edge, which leaves the pump's charge near zero, and its next
  edge 100 ps ahead of the second. Two short runs find both feedback edges.
- The TSPC stage's storage node has no DC path with its clock low, so the operating point chose its
  state arbitrarily and the feedback could toggle on either clock edge. Benches that drive a TSPC stage
  now set that node by an initial condition.
- The settling run's oscillator was linearised at vmid, where the varactor is twice as steep as below
  it, and put the lock point at 1.43 V at tt while the whole core locks near 1.24 V. The oscillator now
  follows a tuning curve found by secant steps to 32 fref and measured 50 mV either side of the lock
  point, with DIV1, its DAC and its loads on the oscillator.
- The settling run's feedback came from a tanh source behind 1 kOhm and the pump bench's clocks from
  kit buffers, which gave a settled offset of 34 ps and a zero-charge offset of 41 ps that the chip does
  not have. Both now pass the reference buffer and the converter and TSPC stage. The feedback takes
  about 330 ps longer than the reference to reach the PFD, so the pump bench's search for the lock
  point starts from a short run that measures that skew. Started from equal source phases, UP and DN
  were 850 and 490 ps long, the net charge hardly changed with the offset there, and the search
  failed.
- The model misses the settling run by 24.3 % of the step at slow, against 17.7 % at tt and 11.1 % at fast
  (loop bench by signoff sim, against a prerelease copy of the model's step routine). At slow
  the PFD, shifters and pump deliver 1.65 times the charge that the pump's DC current gives for a 100 ps
  lead, and the pump bench measures a charge gain of 516 uA against 260 uA of DC current within 20 ps of
  lock, so the loop settles faster than a model that takes the DC current. At tt the tuning curve flattens
  above the lock point (251 MHz/V at the lock point, 141 MHz/V from 1.29 to 1.41 V), so the loop settles
  slower than the model. The fix taken is in "Detector gain and the shifters at slow" below.

Detector gain and the shifters at slow
--------------------------------------

The model took the pump's DC current as the phase detector's gain. The model bench's pump sweep (-20, 0
and 20 ps of lag, with the chip's edges) gives a net charge per second of lead of 363 uA at tt, 447 uA at
slow and 400 uA at fast, against 292, 260 and 330 uA of DC current (model bench by signoff sim at each
corner, schematic). The cause is the level shifter. In a scratch transient of the cell alone at slow (kit
inverters driving it, 20 fF a side) its output rises 910 ps after its input, and an input pulse of 644, 744,
844 and 1044 ps leaves it 754, 904, 1033 and 1263 ps wide: near the PFD's on-time in lock the cross-coupled
latch has not finished switching when the pulse ends, so each picosecond of width difference at the PFD
becomes about 1.7 ps at the pump's switches. Doubling the latch's pull-down and the following inverters in
the same scratch deck made the stretching worse (an input of 744 ps left 1291 ps), because the larger gates
slow the latch's rising node.

Fix taken: the model and the loop bench's step prediction now take the measured charge per lead as the
detector gain (the model bench's pump sweep, and the loop bench's own transistor run: the vtune rise over
its first three cycles against the rise that the DC current predicts). With it the model's bandwidth at
slow rose to 5.40 to 6.27 MHz, so bw_high was missed at slow (mended below), and
model_error_pct is 7.09, 13.15 and 9.83 % at tt, slow and fast (loop bench by signoff sim at each corner,
schematic). The two measurements of the gain disagree away from slow: the loop bench's transistor run, with
a 100 ps lead, gives 285, 421 and 293 uA at tt, slow and fast, against the pump sweep's 363, 447 and 400 uA
within 20 ps of lock; the cause of the difference at tt and fast is not yet found.

Bandwidth at slow: the pump's sources were cut from 6 to 5.33 times the reference branch (DN, MN5 32 of
the reference's 6 fingers) and from 49 to 44 fingers of the UP diode (UP, MP5), so the pump draws 262 uA
at tt instead of 292 uA. The shifter was left as it is, since larger gates made its stretching worse.
With this pump the model bench gives a bandwidth of 3.51 to 4.52 MHz at tt, 4.82 to 5.62 MHz at slow and
3.69 to 4.17 MHz at fast, phase margins of 58.5, 53.5 and 58.7 deg, and jitter of 0.304, 0.349 and 0.240 ps
(model bench by signoff sim at each corner, schematic, model figures from block simulations). The pump bench
at tt gives 262 uA of DC current, 324 uA of charge gain and 0.62 % UP/DN mismatch; the loop bench at tt
locks to 8.98 ps with 2.37 ps peak to peak and a model error of 6.56 % (signoff sim, schematic).

The loop bench's gain then still counted the static offset's charge. Its predicted vtune rise took Icp times
each cycle's lead measured from zero, but the pump balances at the settled offset (-20.6 ps at slow), so the
measured rise over the predicted one carried the offset's charge (a factor 1.22 at slow), and the step model,
which charges Icp times the error less the offset, added it a second time. The model error at slow was
18.8 % against the 20 % row. Fix: each lead is counted from the settling run's static offset (the mean error
of its last 20 cycles). At slow the correction ratio fell from 1.82 to 1.50 and the model error from 18.77 to
6.74 %; at tt and fast the errors are 7.98 and 4.71 % (loop bench by signoff sim at each corner, DIV1
extracted, on the tree committed as 6a6339b). ``tests/loop.test`` holds the computation on a cut of the
slow run's log.

Loop bench at fast: the whole core's operating point
----------------------------------------------------

After the pump was cut to 262 uA, the loop bench failed at fast in the sign-off run of that commit: the first
transistor run of the whole core ended "Transient op failed, timestep too small", with every node NaN after
dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point had all failed.
Scratch reruns of that deck showed the failure numerical, not a fault of the circuit: with the earlier pump
sizes it converged, with vtune held at 1.65 V instead of the lock point's 1.61 V it converged, at 1.55 V it
failed, and ``rshunt=1e12`` made it converge while ``rshunt=1e9``, ``gmin=1e-10``, larger iteration limits,
gear integration and node sets of the bias cell's operating point did not. The balanced CML latches, the
bias cell's start-up and the oscillator's HBTs give gmin stepping many places to fail.

Fix: the loop bench's runs of the whole core try a short list of option sets in order (gmin stepping from the
start, then the same with 1 Tohm from every node to ground, then Newton first, then that with the shunts), and
every later run of the core keeps the first set that converged, so the runs that find the first edges and the
measured run start from the same operating point. At fast the second set converges; at tt and slow the first
does, as before. The bench prints the set it used.

The model bench's chain run (DIV1 to the TSPC stage with the I/Q buffers) failed the same way at the
fast_hot_low crossing. Its deck converged with gmin stepping from the start and with the 1 Tohm shunts, so that
run now falls back to those two in turn after the plain set. At tt, slow and fast the plain set still converges
and the model bench prints the same figures as before (signoff sim at each corner).

Safe operating area: the models' own messages
---------------------------------------------

The first safe-operating-area check switched on the kit's own checks (``.param SWSOA=1`` for the PSP cards,
``.option warn=1`` for the VBIC cards) and took the largest value that each device's messages printed. On the
whole core at tt it reported an sg13_hv PMOS of the bias cell at 2e10 V: the PSP model prints its message at
every evaluation, Newton iterates of gmin stepping included, so most of its values are of no solution. Its
messages also come on standard output while ngspice prints its notes on standard error, and the two, joined,
broke lines in the middle (a deck of one device showed it). Fix: the check reads no message. It writes every
node of the converged operating point and of the transient on a 2.5 ps grid, takes each device's nodes from
ngspice's expanded listing (standard output kept apart from standard error), and holds the terminal voltages
to the limits that it reads from the kit's model cards (``benches/lib/soa.tcl``, tcltest cases soa-1 to
soa-11). On the same tt deck the worst sg13_hv value became 3.50 V.

The operating point was first an op analysis of the same deck. At fast it found no solution with any of the
loop bench's four option sets, although the loop bench's transistor runs of the same core converge there: an
op analysis ignores the deck's .ic lines, which force the phase detector's reset and the TSPC stage's storage
node. Fix: the operating point is the first point of the transient, which keeps them, as every run of the
loop bench does. At fast the fourth set (Newton first, 1 Tohm shunts) then converges.

Safe operating area: the bias cell's followers
----------------------------------------------

Two npn13G2 of the bias cell sit above BVceo with a base node of high DC impedance, held only by the loop
around them: the vbn follower XQ4 (2.21 V at tt) and the VBE source XQ5 (1.94 V). A diode-connected npn13G2
in each collector took both under 1.6 V (XQ4 1.37 V, XQ5 1.21 V at tt, 1.50 V and 1.19 V at fast, make soa),
and the bias bench moved by at most 6 mV on vbn. At slow, though, the whole core's operating point was then
found with none of the loop bench's four option sets (ngspice named the bias cell's XQ1), so the loop bench
would have failed there. With the diode in XQ5's collector alone, the same deck converges at slow with the
first option set, XQ5 stays at 1.21 V (tt and slow) and 1.19 V (fast), and the bias bench prints the figures
of the cell without diodes at tt, slow, fast and two crossings. The diode under XQ5 was kept.

XQ4's base current is reversed (-2 to -5 uA), so while enable releases ncr it is an open-base device. A
collector resistor (8 um rppd, scratch deck of the bias cell) held its VCE to 0.79 to 1.30 V in operation, but
at enable, with vbn still at 0 V, XQ4 sat at up to 3.3 V with its base current at -5.9 uA for about 53 ns at
tt while MP3 charged ncr. Fix: an sg13_hv NMOS cascode (MN11) in XQ4's collector whose gate (g4) sits one
PMOS VGS above ncr (MP15, fed by MP16, a copy of MP1), so the collector rises with ncr from the start. With
MP15's well on vcc its body effect raised its VSG while g4 was low and XQ4 peaked at 1.41 to 1.49 V at
enable; MP15 now sits in its own well on g4. At 1/2 um MP15 let XQ4 reach 1.30 V at fast and 1.41 V at the
fast_wcs_cold crossing; at 2/2 um it reaches 1.18 and 1.25 V. Taking away XQ4's reversed base current cut the
unit tail from 252.1 to 247.2 uA at tt, so MP3 went from 20 to 20.4 times MP1 (251.9 uA). Bias bench at tt,
slow and fast on the tree committed as 96be123: XQ4's VCE 0.82, 0.65 and 0.96 V at the operating point, at
most 1.18 V in the start-ups from enable and from a 1 us vcc ramp; vbn, iref and vmid within 3 mV and 0.1 %
of the cell before it.

The check first held a base low-impedance only through resistors, which called DIV1's outputs (PMOS loads)
and the buffers' inputs open bases. It now also goes through MOS channels at 1/gds, from the operating-point
gds that each device saves after a listing-only pass of the deck. ngspice in batch mode calls a control block
without an analysis an error, so that pass ends with quit.

Sign-off run time
-----------------

The sign-off run of f5050e5 took 72 minutes on this machine's 8 cores. Its job log shows where the time goes.
signoff starts a bench's corners and samples in the order in which the specification's rows first name the
benches (vco, divider, iq with its 20 samples, model, pump, loop, logic, flow, then the project's own rows),
eight at a time. The loop bench, the longest at about 21 CPU-minutes a corner, therefore started 18 minutes in
and ended the spec group 11 minutes after every other job. The fault group came after it and took 26 minutes,
nearly all of it lpf_resistor_narrow, which reruns the model bench at the three corners on two cores, so two
rounds of 13 minutes.

Each bench ran its ngspice decks one after another, except the vco bench. Attempt 1 runs the independent
decks of the two longest benches at once (``sim::start``, ``sim::finish`` and ``sim::run_parallel`` in the
bench library, four decks at a time unless BENCH_JOBS says otherwise). The loop bench runs its settling chain
while the whole core's transistor run goes, and the model bench searches the bands of all references together,
runs the first ramps of all chosen bands at once, and runs the pump, chain, filter and edge runs beside the
oscillator's impulse run. At tt the loop bench fell from 1,277 s to 841 s of wall time and the model bench from
809 s to 472 s, with every printed figure, deck and waveform equal to those of the runs one at a time (both
versions run side by side on the same netlists). In the sign-off run of ce7173e, which carried this change, the spec group took 37 minutes
(43 before) and the fault group 17.5 minutes (26 before), and ``.ci/run`` took 57 minutes in all. The total
CPU time is unchanged, so the spec group cannot end before the 32 minutes that its 15,200 CPU-seconds take on
8 cores, and the aim of 30 minutes needs less simulation, not more overlap.

The divider bench timed out at slow and fast in the CI run of 9526df2 (20 minutes), after DIV1's tails became
twelve units a side and the extraction kept every drawn unit. Run alone at slow it took 13 minutes of wall time
and 791 CPU-seconds, nearly all of it one band-edge search after another. It now runs the searches of the
three codes and both directions side by side, one round of trials at a time, with one deck for searches that
share a trial, reuses the trim's fso runs for the neighbouring codes and runs the fso of codes 0 and 63 together.
Run alone with ``signoff sim`` on the tree committed as 0d21e6e, the bench printed the same figures at tt, slow
and fast as before, and at slow it took 5.2 minutes of wall time and 691 CPU-seconds.

In the next whole run (``.ci/run`` on a clean clone of 0d21e6e, stopped after 26 minutes) the divider bench
ended in 16 to 18 minutes at slow and fast, but the vco bench at fast was stopped at its 20 minutes: signoff
runs eight bench jobs at once, and with the vco and divider benches running four decks each the first jobs
shared the 8 cores with up to 26 ngspice runs (load average 16). The bench's minutes are its time alone;
``patience = 2`` in ``signoff/pll.toml`` doubles every time-out for the whole run, so a hung run still fails.
The CPU time itself is the ci_time row of the pending list.

With it, ``.ci/run`` on a clean clone of 5a31fa7, alone on the machine, ended SIGNOFF PASS on both
configurations in 99 minutes: the vco bench at fast took 25 minutes and the divider bench at slow and fast 20
and 22 minutes, over their own 20 minutes and within the doubled time-out.

Attempt 2 shortens the vco bench's runs. Band 0 at slow, the slowest to start, reaches its full swing about
1.2 ns after a 200 uA kick, so each point ran 2 ns and was read from 0.8 ns. A 2 mA kick starts it about
0.5 ns sooner, and each point now runs 1.4 ns and is read from 0.6 ns. At slow, with the same circuits, the
frequencies moved by 0.03 % at most, the gains by 0.3 % and the current by 0.13 %, and the bench took 1,009
CPU-seconds with 2 jobs on a lightly loaded machine against 2,199 in the loaded sign-off run of 5a31fa7. In the
sign-off run of 0e64eae it took 4,942 CPU-seconds over its three corners against 6,551, but the model bench's
bias-line runs added 650 and the other benches drifted with the load, so the ngspice benches took 27,344
CPU-seconds against 27,235.


Attempt 3 cuts each bench to what its rows judge. The changes, each checked against the bench as it was at the
same corner with ``signoff sim`` (runs under /tmp, made beside other runs on this machine, so their CPU figures
compare only pairwise):

- vco: the sign-off measures each band only at the two ends of the tuning window, where its lowest and highest
  frequency lie, since every band rises at each of its four steps in the five-point sweep (smallest rise
  67 MHz, band 0 at slow) and the bench stops if a band's upper end is not above its lower one. The 32 points
  run in one deck at a 1 ps step (1.25 ps gave only 44 to 48 steps a cycle at the top band), read from 0.8 to
  1.3 ns, and the bench prints the worst frequency drift between the two halves of the window. The five-point
  sweep, the slopes, the C-V step offset, the swing and the current moved to ``benches/vco.tcl curves``, which
  ``make tables`` and ``make plots`` call. The band edges rose by 7 to 11 MHz, most of it the trap
  integrator's step error at the finer step (the tank runs slow by about (2 pi f h)² / 12); against fully
  settled 2.8 ns runs the new window reads 0.4 to 3.8 MHz low and the old one 0.9 to 6.9 MHz. At slow, back to
  back at the same load, the bench took 419 CPU-seconds against 925.
- divider: fso at code 63 runs only at slow and at code 0 only at fast, where their rows judge them. Each
  band-edge search tries only frequencies of the former grid (4 GHz steps, then halvings to 0.5 GHz) but starts
  next to the edge: the trimmed code's low edge at the 6 GHz floor, its neighbours from the trimmed code's edges
  shifted by the difference in fso. Trial runs settle for 16 input cycles instead of 24 and are judged over the
  same 16; on 146 recorded trials both windows gave the same verdict, the latest lock was 11.5 cycles, and the
  bench prints that margin. Every edge at every code is unchanged; 209, 378 and 356 CPU-seconds at tt, slow and
  fast against 444, 734 and 736 at the same load.
- iq and div1: the calibration in the sample's deck counts trim runs of 1.5 ns from 0.5 ns and bank runs of
  2 ns from 1.25 ns (``blocks::short_counts``). Every step count, code and I/Q figure of the 20 samples at tt
  and of the nominal decks at the three corners is unchanged, the frequencies moving by 6.4 MHz at most against
  counts 125 to 250 MHz wide; samples 1 to 4 took 469 CPU-seconds against 664. A trim on DIV1 alone was
  rejected: a deck without the oscillator draws other mismatch for all 146 of DIV1's devices, and the muted
  oscillator adds only about 10 % to a trim run. The div1 bench kept its codes and phase error at every corner
  and took 376 CPU-seconds over the three against 810.
- loop: the trim and the bank search take 2 ns runs counted from 1 ns (no count moved at any corner; fso by at
  most 2.8 MHz, the oscillator by 1.7 MHz), the first-edge runs stop at the first feedback edge, and the two
  points either side of the lock point run side by side. Every printed figure is unchanged at the three
  corners; at slow 1,412 CPU-seconds against 1,607. What remains is the ten-cycle transistor run (540 at fast)
  and the settling run (386), whose last 20 cycles still drift by 0.14 ps every 10 cycles at 600 ns, so it was
  not shortened.
- model and dynamics: the filter fault now aims at the dynamics bench, which runs the trim, the band search, the
  held-vtune gain at the lock points of 487.5, 500 and 512.5 MHz, the pump's charge gain, a 6 ns chain run for
  the delay and the filter, and ``pll_model.py --dynamics``, and judges bandwidth and margin at slow, where the
  bandwidth is largest (409, 534 and 588 CPU-seconds at tt, slow and fast, against 1,750 to 2,380 for the model
  bench). With the fault planted it reads 7.61 MHz and 32.9 deg at slow against rows of 6 MHz and 50 deg. The
  procedures both benches call moved into ``benches/lib/loopgain.tcl``; the model bench writes the same decks
  byte for byte and prints the same figures. Its ramps (455 CPU-seconds at tt, 741 at slow) stay: held pairs
  placed from the band's vmid frequency instead sit 33 to 55 mV higher and move the gains by up to 5 %, beyond
  the 0.75 % that the held runs resolve.
- logic and flow print their CPU seconds, and ``make cpu-table`` (``benches/cpu_table.tcl``) sums every bench,
  corner, sample and fault rerun of a whole run. ``patience`` is back to 1, each bench's minutes about twice
  its time in the whole run, and ``.ci/run`` runs the drawn divider's configuration beside the synthesiser's,
  since its DRC alone takes about five minutes on one core.

``.ci/run`` on a clean clone of 543868d, alone on the machine, ended green in 59 minutes (spec group 51.5,
fault group 7, the drawn divider's configuration beside them in 6): 408 CPU-minutes in all, against 90 minutes
and about 480 CPU-minutes for the run of 4700030 on the same circuits. The worst figure of every row in its
table equals that of the run of 4700030 (both tables compared row by row) except the band rows below, and the
three dynamics rows are new.

.. list-table:: Band rows before and after (worst over the corners)
   :header-rows: 1

   * - Row
     - Run of 4700030
     - Run of 543868d
   * - band_low, lowest frequency over the window (GHz)
     - 15.012 (fast)
     - 15.019 (fast)
   * - band_high, highest frequency over the window (GHz)
     - 16.813 (slow)
     - 16.823 (slow)
   * - band_overlap, smallest adjacent overlap (%)
     - 55.07 (slow)
     - 55.06 (slow)

The CPU figures of a whole run hide part of the cut, because each bench's user time grows with the load: in
that run the model bench took 7,309 CPU-seconds and the loop bench 5,374, against 5,847 and 4,784 in the run of
4700030, though both print the same figures from the same or fewer time points. The vco bench fell from 4,222
to 1,709 CPU-seconds, the divider from 2,361 to 1,074, the iq bench with its samples from 4,458 to 3,770 and
the fault reruns from 5,638 to 663. The flow ran at every corner there, for a project row that named no
corner; it now runs once.

What is left against 240 CPU-minutes and 30 minutes is the model and loop benches. Together they took 12,683
CPU-seconds of the 23,934, and they set the spec group's end: signoff starts them about 18 minutes in, after
the vco, divider and iq jobs that the specification's rows name first, and under that load each corner runs 28
to 34 minutes. In the model bench the ramps, the 22 held-vtune runs and the oscillator's impulse run are most
of it; placing the held pairs without the ramps moves the lock-point gains by up to 5 %. In the loop bench the
ten-cycle transistor run and the 600 ns settling run are most of it, and the settling run's last 20 cycles
still drift at 600 ns.

The rows of the PFD's range ("Phase detector range at slow") add two more 600 ns settling runs a corner to
the loop bench and a sign sweep of ten 31 ns runs a corner to the pump bench: 3,965 and 1,359 CPU-seconds in
the whole ``.ci/run`` of 2fff8bd, which took 80.6 minutes and 564 CPU-minutes. The benches unchanged since the
run of f413422 took about twice their CPU-seconds there, so that machine ran at about half the speed; the
added runs are about a sixth of the run's CPU time. The settling runs' step ceiling (5 ps) and matrix solver
are not what costs: at a 10 ps ceiling a settling run took 457 CPU-seconds for its first 508 ns, against 546
to 559 for 600 ns at 5 ps (make sim at tt), and KLU took 43 and 84 CPU-seconds against SPARSE's 48 and 87 for
40 ns of the settling deck and 3 ns of the whole core (scratch decks at tt). A settling run shorter than
600 ns leaves the ones from 750 ps too close to the 5 ps settle limit at slow (about 4 ps at 500 ns).

Start after mute
----------------

The mute pulled the tail base to ground and opened the pass switch, so the 51 pF tail-base filter was empty
at the end of every divider trim and recharged through R70 and the pass switch in about 194 ns. The core's
tail current reached 99 % of its final value 1.17, 1.42 and 0.94 us after unmute at tt, slow and fast (a
transistor run of the oscillator and bias cells with the coil replaced by 10 ohm from its centre tap, in the
design review of the second release candidate), while
the band search opens its first count window 128 ns after unmute (BAND_SETTLE), so the first band step
counted DIV1 free-running near its trimmed fso. On the cell of 86a0f17 at tt the unmute bench fails: 16 ns
after unmute the tank's peak is 1 mV and DIV1 runs at 16.23 GHz of input, its trimmed fso, against 15.81 GHz
and a 735 mV peak when the same band starts unmuted.

The mute now opens the tail's emitter. M2, 800 um at 0.6 um, lies between R5 and ground with its gate on
muteb, and the pass switch M1 has its gate on vcc, so C4 stays charged from vbn through the trim and carries
no base current while Q3's emitter is open. M2's 2.3 ohm at tt is made up by a wider R5, and the tail's
operating-point current at band 8 and code 32 moves by -0.04, -0.64 and +0.49 % at tt, slow and fast against
the earlier cell (operating points of the oscillator with DIV1, schematic). The vco bench on 84d5beb gives the
band ends, overlap and coil Q of 86a0f17 at tt to the last digit, and those of the sign-off run of 543868d at
slow and fast within 1 MHz. The tail base, its filter and the bias lines are the same in the running state, so
their noise is unchanged; the model bench was not rerun. M3 is 4 um wide to swing M2's gate in a few nanoseconds.
At fast, M2 has the whole 3.465 V supply across its gate, 5 % over the 3.3 V rating, as the bias cell's MN5
already has. The cell keeps its device list, so the iq bench draws the same mismatch: at tt its worst I/Q error
is 1.2239 deg at sample 7 and its sigma 0.602 deg (signoff sim iq on the circuits of 84d5beb), against 1.2246 deg at sample 7
and 0.60 deg in the sign-off run of 543868d.

C4 now charges from vbn after enable, while the calibration waits and trims. At slow, vbn lies 0.16 mV under
its final value when the first trim window opens, 576 ns after enable, and C4 is within 2 mV of vbn 1.9 us
after enable (the bias and oscillator cells from enable with mute held, slow, schematic, a run outside the
benches on 14899a8). With the old cell vbn had settled by then.

At unmute the tail base sits 14 mV above its running value, the drop across R70 and M1 without base current,
and settles with the filter's time constant. The frequency moves by a fraction of a MHz over the bench's last
8 ns while it settles (table). The logic bench's model, which switches the oscillator at once, now holds to
within a few nanoseconds.

.. list-table:: Start after mute, unmute bench on commit 84d5beb (schematic, DIV1 extracted, band 8)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - time from unmute to DIV1 within 1 % of its steady frequency (ns)
     - 1.71
     - 2.67
     - 1.27
   * - time from unmute to the tank's peak within 90 % of its steady value (ns)
     - 2.51
     - 3.58
     - 1.92
   * - steady frequency (GHz)
     - 15.811
     - 15.136
     - 16.552
   * - drift between the halves of the last 8 ns (MHz)
     - -0.26
     - 0.51
     - -0.30
   * - CPU seconds
     - 185
     - 209
     - 367


A longer BAND_SETTLE was the other way out. It applies before each of the six band windows, so twice the
slow corner's 1.42 us there would have added about 16 us to the 15.3 us from enable to lock, against the
20 us limit. A small current kick every 0.5 ns from the unmute stands for the tank's noise in the bench, so
the start does not rest on one large kick.

Edge noise of the multi-stage cells
-----------------------------------

The model read the edge noise of a multi-stage cell only at its output's crossing, with every inner node
held where it sat then, so the level shifter's latch, the converter's HBT followers and amplifier and the
TSPC stage's inner node were counted only as far as they still switched at that instant, and the ends of the
UP and DN pulses were not counted at all. Every inner switching node of the PFD, the level shifter, the
converter and the TSPC stage is now a stage of its own at its own crossing, and the ends of both pulses are
counted through their own paths, referred by the DC current over the charge gain (0.77 at tt, 0.57 at
slow). The model's description lists the stages.

Read with the edge formula as it was, the converter alone gave 1.24 ps a feedback edge at tt, because its
amplifier output (ampout) and its gate pair take 180 and 100 ps to cross. A transient with seeded noise
currents sized from each stage's .noise (``make edge-check``, model description, "Edge check") gave 585 fs at
c1g, so the formula read the converter 2.1 times high: those nodes settle through their own conductance in
140 and 23 ps, and the noise gathered early in the edge leaks away before the crossing. The formula now takes
that leak from the conductance that the same deck reads, and gives 634 fs at c1g and 659 fs at fb against
585 and 701 fs from the transient. The leak also lowers the stages that were counted before (DIV2 from 59 to
28 fs at tt), and only the converter and the TSPC stage are checked against a transient.

.. list-table:: Jitter by source, model bench (schematic), before and after
   :header-rows: 1

   * - Source (fs)
     - tt before
     - tt after
     - slow before
     - slow after
   * - oscillator
     - 56.0
     - 56.0
     - 46
     - 46.0
   * - oscillator bias lines
     - 19.6
     - 19.6
     - 17
     - 16.6
   * - pump
     - 89.0
     - 89.0
     - 92
     - 92.4
   * - filter resistor
     - 15.0
     - 15.0
     - 16
     - 15.5
   * - reference buffer
     - 13.9
     - 10.2
     - 26
     - 19.3
   * - PFD
     - 25.3
     - 104.5
     - 45
     - 132.4
   * - shifters
     - 10.7
     - 63.7
     - 18
     - 156.1
   * - feedback chain
     - 59.6
     - 126.5
     - 104
     - 171.2
   * - DIV1 and I/Q buffer
     - 5.0
     - 2.7
     - 6
     - 3.0
   * - total (ps)
     - 0.127
     - 0.207
     - 0.158
     - 0.288
   * - figure of merit at 114.31 mW (dB)
     - -237.32
     - -233.11
     - -235.45
     - -230.24

The columns before are ``signoff sim`` of the model bench at tt on 86a0f17 and the datasheet's slow column
(sign-off run of 543868d); after, ``signoff sim`` at tt on 0a543e9 and at slow on 25f356c, whose edge decks
differ only in where they print their figures. The figure of merit's project row of -235 dB is missed at tt
and at slow. The largest stages at slow are the ends of the pump pulses at the PFD's precharge nodes a and b
(690 fs an edge, 391 fs referred), the shifter's latch node xa on the rising edge (403 fs) and xb on the
falling one (355 fs, 201 fs referred), the converter's ampout (650 fs) and the TSPC stage's output (266 fs).
What is left is in the circuits: a faster converter amplifier, a PFD whose precharge nodes are pulled down
harder at reset, and a pump drive without the shifters' latch. The edge check covers neither the PFD
nor the shifter, so their figures rest on the formula alone.

The loop bench's step model took its detector gain from the first three cycles of the transistor run it
belongs to, and its C2 from the filter cell alone. It now takes the charge gain, offset and delay from a pump
sweep with vtune held at the lock point and R, C1 and C2 from a fit to the impedance at vtune with the pump,
vtwin and the oscillator's stand-in, and the settling run now carries vtwin on vtune as the chip does. At
tt (``signoff sim`` on 5b8d7be) the sweep gives 843 uA, R 3.02 kohm, C1 53.2 pF and C2 3.89 pF against the
cell's 3.34 pF, the model misses the settling run by 9.96 % of the step (8.59 % with the fitted gain of
814 uA in the sign-off run of 543868d), and the transistor run's rise over the first three cycles is 1.059
times the rise that the sweep's gain predicts (1.25 against the DC current before).

Pump drivers
------------

The UP and DN pulses reach the pump through ``cpdrv`` instead of two level shifters. Each half of the cell is
an sg13_lv NMOS pair on vddl, its input against a reference at five sixths of vddl, whose tail current is
steered through sg13_hv cascodes into rppd loads that hang from vcc on a common resistor. Each steering pair of
the pump sees a differential swing of about 0.5 V at tt: the UP pair's gates sit near 1.1 V (on) and 1.65 V
(off), the DN pair's near 1.55 V (on) and 1.05 V (off). The two gates of a pair cross at their common mode,
so both switches carry half the current at the crossing, and the steering node no longer jumps towards a rail.
UP and DN pass the same circuit with the same loads to within the load resistors, whose values set each pair's
swing and on level. The pump has a dummy switch of each switch's type on out and on dump, driven in antiphase,
and the PFD's reset inverter is now of minimum length. The shifters stay on hold, enable, mute, band and DAC.

The pump bench now reads the on-time and the UP-to-DN skew on the output switches' own currents (the drain
current of MP7 and MN7, each pulse's width at half of the DC current), the charge per lead against the DC
current, and the spur at the lock point of the band that the search selects at 500 MHz and at vtune 0.6 V and
vcc - 0.6 V, each with that band's gain from held-vtune runs. The DC current is read at the switches with UP
and DN both on. With one side on, the dump is fed by only one side, and with a small swing the other side's
current then flows through its off switch into out (DN read 155 uA at vmid).

.. list-table:: Pump bench with the drivers (signoff sim on commit 389be93, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - on-time, longer of UP and DN at half of Icp (ps)
     - 120.6
     - 233.3
     - 67.2
   * - skew of the switch currents (ps)
     - 26.3
     - 61.4
     - 16.7
   * - charge per lead over DC current
     - 1.177
     - 0.968
     - 1.240
   * - DC current at the switches (uA)
     - 642.4
     - 543.4
     - 729.8
   * - spur at the lock point, 0.6 V and vcc - 0.6 V (dBc)
     - -71.94, -83.50, -84.06
     - -65.58, -75.21, -70.58
     - -74.96, -91.03, -86.55
   * - static offset at the PFD (ps)
     - -30.4
     - -84.7
     - -18.9
   * - driver supply current (uA)
     - 2,541
     - 2,033
     - 3,103
   * - CPU seconds of the bench
     - 285
     - 407
     - 446

The dead zone is 0 ps at every corner. The on-time, skew, charge per lead and spur aims are not all met; what
was tried is below, and ``signoff/pending`` holds the figures.

- The first driver made the pair's second input with an inverter from the PFD's output. Its delay turned the
  falling edge into break-before-make: for a few tens of picoseconds neither side of the pair conducted, both
  outputs rose towards the common load, both UP switches turned off and xu rose from 2.64 to 2.80 V. The UP
  current fell 47 ps before its gates crossed while DN's ended 9 ps after, and UP lasted 186 ps against DN's
  254 ps for equal inputs (scratch deck of the drivers and the pump at tt, 220 ps input pulses). The second
  input is now a fixed reference.
- Against a reference at 0.9 V the tail node sat at 0.24 V with the reference side on and 0.46 V with the input
  high, so the 0.5 um tail's current rose by 12 % within each pulse and the common load lowered both gates of
  each pair by 0.22 V. The UP current overshot to 917 uA and the charge per lead rose to 1.35 times the current
  of the UP pulse (same deck). The tail is now 2 um long and the reference at five sixths of vddl, which leaves the on level
  within 15 mV between the states at tt.
- The swing sets the charge per lead. The source node of a steering pair moves at the crossing by about half
  the swing less the difference of gate voltage between the full and the half current, and it returns that
  charge into the switch that is on. In the first driver, with 0.85 V of swing, the UP current overshot to
  739 uA and the charge per lead was 1.22 times the current at tt (same deck, pulse widths of 200 and 240 ps),
  and the pump bench read 1.17 on a later state with 0.75 V (make sim at tt). Below about 0.45 V the off switch carries
  a growing share at slow (UP 490 uA against DN 530 uA with both on). The swing of 0.54 V at tt falls to 0.42 V at
  slow with the tail current, which is the remaining spread of the charge per lead from 0.97 (slow) to 1.24
  (fast).
- Narrowing the UP cascode MP6 and its replica from 240 to 80 um, to cut the capacitance of xu, raised the
  source of MP5 to within 0.17 V of vcc and cut the current by 2 % at tt without helping slow; it was reverted.
- The drivers' cascodes are 0.6 um long, the shortest for which the process specification rates an sg13_hv
  NMOS gate; at 0.45 um the charge per lead at slow was 4 to 8 % higher in the scratch deck.
- At vtune = vcc - 0.6 V the UP switches leave saturation, since a gate low enough to keep xu under MP6's
  saturation at slow lies more than a threshold below out, and the switch currents there do not reach half of
  Icp at tt. The bench reads the on-time and skew at the lock point only and the spur at all three points.

What is left is the spread of the drivers' swing and speed over the corners: the PFD's pulse without its delay
stage gives 67 ps at fast and 233 ps at slow at the switches, so no single reset delay puts every corner
within 150 to 250 ps, and the slow corner's UP and DN currents differ in shape (-7 % of DC current between
them with both on), which gives its 61 ps of skew and -65.6 dBc. A tail reference that tracks the switches'
overdrive over the corners, rather than vcc over a resistor, is the next step.

The lock window detector's window is unchanged, and with the shorter PFD pulse a phase error must be larger
before a pulse outlasts it: late sets only above 511.3, 736.2 and 381.2 ps at tt, slow and fast against the
500 ps row (signoff sim lockwin on commit 724d97a, the lock cycles at the pump's largest static offset of
85 ps). The window's delay gates spread 1.92 times from fast to slow (564.8 and 1086.0 ps), so a chain short
enough for slow falls under the 450 ps window row at fast. A stage whose delay spreads less over the corners,
such as an RC stage, is needed in the chain.

``make soa`` at tt, slow and fast finds every device of ``cpdrv`` within its ratings, the closest the thin-oxide
pairs' VGD of 1.48 V against 1.65 V at fast. The pump's switches and their new dummy
switches are 0.45 um long, as the switches were before, which the process specification does not rate for
gate voltage (the check calls them unrated, at 1.5 V of VGS or less); rated lengths (0.5 um for the PMOS,
0.6 um for the NMOS) were not simulated with the drivers.

Supply current of the drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture gives the drivers 0.5 mA, and they draw 2.54 mA from vcc at tt. Almost all of it is the two
tails (1.15 mA each at tt), and the tail current is what moves the pump's switch gates. Each output node
carries the gate of a steering switch, its dummy and a cascode drain, and its edge takes about the swing times
that capacitance over the tail current. The swing cannot fall, because it sets the charge per lead and below
about 0.45 V lets the off switch conduct at slow, so the tails can only shrink with the switches' gate load.

The variants below were run on the pump bench from the schematic, each with the loads scaled against its tail
so that the on and off levels at the switch gates stay within 0.1 V of the drivers' own (scratch operating
point at tt). None was kept, and ``cpdrv`` is as the table of the drivers above gives it.

.. list-table:: Driver variants on the pump bench (schematic, sizes on top of commit 5cbc96e)
   :header-rows: 1

   * - Tails at tt (mA)
     - Driver supply at tt (mA)
     - Result
   * - 0.43 and 0.43
     - 0.95 to 0.98 (operating point)
     - at tt no UP pulse in lock reaches half of Icp (peaks 218 uA UP, 408 uA DN), and the bench stops
   * - 0.55 and 0.55
     - 1.14 to 1.18 (operating point)
     - as above at tt, peaks 279 uA UP and 498 uA DN
   * - 0.62 (UP) and 0.40 (DN)
     - 1.06 to 1.09 (operating point)
     - as above at tt, peaks 294 uA UP and 431 uA DN
   * - 0.85 and 0.85
     - 1.80
     - at tt on-time 110.5 ps, skew 30.7 ps, charge per lead 1.225, spur -71.31 dBc, each worse
   * - 1.15 and 1.15, with the tail reference at 0.05 mA and the cascode divider at 33 uA
     - 2.38
     - at tt 120.4 ps, 26.2 ps, 1.1785 and -71.94 dBc, at slow 234.7 ps, 63.1 ps, 0.939 and -65.37 dBc,
       at fast 65.6 ps, 16.4 ps, 1.241 and -75.05 dBc (1.88 and 2.96 mA at slow and fast)

With the smaller tails the PFD's pulse ends before the switch currents have risen, so the loop locks on
triangular pulses that the slower UP side never lifts to half of Icp. The charge per lead also rises as the
edges slow, since both switches of a pair share the current for longer. The last variant only takes the bias
down, which saves 0.16 mA at tt, but at slow the charge per lead fell from 0.968 to 0.939 and the skew rose
from 61.4 to 63.1 ps. Whether the narrower diode's tracking or the divider's higher impedance at the cascode
gates caused it was not separated. Its tt column comes
from the bench outside the sign-off on the netlist of commit f74dd52, its slow and fast columns from
``signoff sim pump`` on that commit.

The on-time row's 250 ps is met at every corner with the drivers (120.6, 233.3 and 67.2 ps at tt, slow and
fast). Its aim of 150 to 250 ps is not, because no single reset delay of the PFD fits the drivers' spread from
fast to slow. A level-shifting PFD output with a fast reset, two shifters with cascodes on a 1.8 V bias, and
one-shot boosts of the cascode gates came before the drivers, and none put all three corners within the aim.

Meeting 0.5 mA needs a smaller gate load rather than a smaller tail: narrower steering switches and dummies
with a swing that still holds the off switch at slow, or a PFD pulse long enough that slower edges reach the
full current.

Lock window delay
-----------------

The lock window's delay gates were replaced by an RC ramp. The OR of UP and DN drives a kit inverter, which
discharges a 5 um square MIM capacitor (about 37 fF) through 44 squares of rppd, and a second kit inverter
flags the ramp once it falls through its threshold. A PMOS on the pulse recharges the ramp as soon as the
pulse ends, so that a long pulse leaves no deficit on the capacitor for the next one. The window spreads
1.73 times from fast to slow, against 1.92 times for the delay gates.

.. list-table:: lockwin bench on the schematics (signoff sim lockwin on commit c524900)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - window (ps)
     - 612.7
     - 811.3
     - 469.8
   * - largest phase error not read as late (ps)
     - 351.2
     - 433.8
     - 286.2
   * - longest pulse at the 85 ps static offset (ps)
     - 366.2
     - 492.6
     - 284.1
   * - margin (ps)
     - 246.5
     - 318.6
     - 185.7
   * - supply current (uA)
     - 57.2
     - 55.8
     - 59.5
   * - CPU-seconds
     - 33.4
     - 35.8
     - 27.5

Late is held after the 1 ns error and cleared by clr at every corner. The resistor's length was set by the
slow and cold crossing, where a 46 um resistor let late set only above 516.3 ps of phase error (make
build/crossings/lockwin.slow_cold.log on commit 0712f34), against a window of 487.3 ps at fast. With 44 um the
window at fast is 19.8 ps above its 450 ps limit, and the crossings give the figures below (make
build/crossings/lockwin.CROSSING.log on commit c524900, schematics).

.. list-table:: lockwin bench at the crossings on the schematics (commit c524900)
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - fast_wcs_cold
     - slow_bcs_hot
   * - window (ps)
     - 857.5
     - 512.8
     - 625.5
     - 631.3
   * - largest phase error not read as late (ps)
     - 491.3
     - 278.8
     - 436.2
     - 261.2
   * - margin (ps)
     - 377.1
     - 174.8
     - 335.9
     - 147.1
   * - supply current (uA)
     - 54.7
     - 55.8
     - 61.4
     - 53.2
   * - CPU-seconds
     - 34.4
     - 28.6
     - 34.2
     - 26.6

Late is held and cleared at every crossing, and never set at the static offset.

- The pulse flop was first left clocked by the sensed ramp, as it had been by the delay chain. A pulse
  shorter than the window never crosses the threshold, so the lock pulses after a long one gave the flop no
  edge, long stayed set and late came back after the clear (lockwin_clear 0 at slow and fast). The flop is
  now clocked by the driver's output at the end of every pulse and takes the ramp's flag as data.
- Clocked that way, the flop kept its power-up state until the first pulse ended, and the reference flop
  took it as late at the first edge. The pulse flop is now reset by clr as well.
- A kit inv_4 in place of the inv_1 that drives the resistor, with 51 um of rppd (an uncommitted change of
  commit 0712f34, signoff sim lockwin at fast and make at the crossing), gave a window of 509.8 ps at fast and
  925.7 ps at the slow and cold crossing, the same spread as with the inv_1. The driver's own resistance is
  not what spreads the window, and the inv_1 was kept.
- The recharge starts as the pulse falls, while the flop's clock comes one inverter later, so a ramp only
  just past its threshold at the pulse's end is not read. The window figures above include this.

Retimed feedback edge, not built
--------------------------------

A retimer for the feedback edge was drawn and benched but is not in the product. It was two CML flip-flops in
series: the first took the TSPC stage's output on DIV4's 1 GHz clock, the second took the first's output on
DIV1's Q output, and a copy of the chain's converter drove the PFD. It replaced DIV2's unloaded twin on the Q
side, so DIV1's I and Q outputs kept equal loads. Its setup and hold against the second flip-flop's closing
edge held at every corner and crossing, with at least 35.4 ps (slow) in a period of 122 to 128 ps.

- A single flip-flop on DIV1's output could not hold its timing, since the converter and the TSPC stage move
  the data crossing by 106 ps over tt, slow and fast. The same spread ruled out DIV2's and DIV3's outputs as
  the clock, and DIV4's output alone would have kept DIV2 to DIV4 in the edge.
- With the model's edges read only at the cells' outputs, the retimer took the chain's share of the jitter at
  slow from 104 to 37.9 fs. With every inner node of a multi-stage cell read as a stage of its own (the model
  description's section on multi-stage cells), the retimer's own converter copy carries most of that share
  back: 159 fs against 171 fs without the retimer (model bench at slow on the merged circuits). The converter's
  amplifier output is its noisiest stage, so a retimer that helps needs an output stage faster and quieter
  than the chain's converter.
- It drew 3.6 mA from vcc at tt against the 2 mA of the twin it replaced, and the loop bench's settling run
  (behavioural oscillator, transistor pump, converter and retimer) stopped with a time step too small in the
  bias cell at tt, with and without 1 GOhm shunts and a smaller gmin.

For those three reasons the feedback edge is taken from the TSPC stage as before.

Steered pump left out
---------------------

The steered pump of "Pump drivers", with the lock window's RC ramp of "Lock window delay", went through a
whole ``.ci/run`` on a clean clone of e700d68. Its spec group met every row but one of the specification: the
largest phase error over the last 20 reference cycles at slow was 88.6 ps against 50 ps. The loop settles at
the pump's zero-charge offset, and with the drivers that offset is -84.7 ps at slow (-30.4 ps at tt, -18.9 ps
at fast, pump bench in the same run). At slow the UP switches carry 7 % less than DN with both on, and UP's
current starts 40 ps after DN's, so UP must lead by that much to balance the charge. The shifters' pump
settles within 22 ps at every corner. The drivers, the PFD without its long-channel reset delay and the RC
lock window were therefore taken out again, and the pump, PFD and lock window are those of 6c51342. The
model's inner stages, the pulse ends, the step model's inputs and the start after mute stay.

In that run the model gave -235.52 dB at tt and -233.95 dB at slow with the drivers (jitter 154 and 184 fs at
118.97 mW), so the drivers took the shifters' 64 and 156 fs down to 31 and 46 fs and the PFD's 105 and 132 fs
down to 44 and 71 fs. Drivers whose UP and DN halves match at slow would keep that gain without the offset.

PFD reset edge
--------------

The ends of the UP and DN pulses were the PFD's noisiest edges. The long-channel reset inverter drove rst, and
rst drove the disarm devices MN1 and MN6 directly, so a and b fell only as fast as rst's slow ramp let them
(-7e9 V/s at slow). With a and b counted as edges of their own, they gave 364 fs at tt and 391 fs at slow, and
the PFD's share of the jitter was 104.5, 132.5 and 71.2 fs at tt, slow and fast (model bench in the whole
``.ci/run`` of f641d85).

The long-channel stage now drives only a small buffer (rd to rdb), and a driver inverter gives rst a steep rise
into MN1 and MN6, which are widened to 2 um. The evaluate devices MN3 and MN8 (3 um), the reset pull-ups MP3
and MP8 (3.5 um) and the output pull-downs MN5 and MN10 (2.5 um) are widened as well, so ub, db, UP and DN also
end faster. The two added inverters and the faster end would shorten the pulse at the shifters' outputs, so the
delay stage's channel is lengthened from 0.6 to 0.73 um and each pulse is still a little longer than before.
The reset nodes rd and rdb move UP and DN alike and are left out of the ends, as rstb and rst are.

The figures below are from the schematic at commit d3b8c54 (``signoff sim``, model, pump and lockwin benches).

.. list-table:: PFD with the sharp reset edge
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - a at the end of UP, b at the end of DN (fs)
     - 78.8, 78.3
     - 95.7, 94.7
     - 50.4, 50.0
   * - db at the start of DN (fs)
     - 81.4
     - 132.4
     - 48.2
   * - PFD share of the jitter (fs)
     - 35.2
     - 56.9
     - 22.1
   * - pump share of the jitter (fs)
     - 90.5
     - 94.2
     - 73.1
   * - figure of merit (dB)
     - -234.20
     - -231.06
     - -235.63
   * - UP and DN at the pump in lock (ps)
     - 665, 621
     - 866, 819
     - 520, 481
   * - UP and DN before, pump bench at a78de28 (ps)
     - 654, 610
     - 850, 802
     - 507, 468
   * - lockwin margin and largest error not read as late (ps)
     - 259, 317
     - 388, 467
     - 177, 232

Every row of the pump and lockwin benches is met at every corner except the on-time row, which was open before.
The figure of merit is still missed at tt and slow, where the feedback chain and the shifters now carry most of
the jitter. The pump's share rises by 1.5 to 2 fs with the longer pulse. The new devices draw about 20 uA more
from vddl at tt (a transient of the PFD and its shifters at 500 MHz, outside the benches), which is too little
to move the figure of merit.

The largest PFD edge left is db at the start of DN. Its slope follows the feedback edge from the TSPC stage, so
a faster TSPC output shortens it, while a wider MN7 would load that output.

Shifter latch edges at slow
---------------------------

The level shifters' latch nodes were the slowest stages of the UP and DN paths. At slow xa fell at
-5.5e9 V/s at the start of a pulse, because its pull-down was a thick-oxide cascode with its gate on vddl
(1.14 V) fighting the latch PMOS at full gate drive, and at the pulse end xb fell through the same kind of
cascode and xa then rose through the 1u latch PMOS alone. The shifters' share of the jitter was 63.7, 156.2
and 32.9 fs at tt, slow and fast (model bench in the whole run of f641d85, schematic), and xa's start edge
alone came to 403 fs at slow.

The cascode gates now sit on a bias made in each shifter from vcc: a diode-connected thick-oxide PMOS feeds
two diode-connected thick-oxide NMOS, decoupled by a thick-oxide MOS capacitor. The bias (vb) is two
thresholds above ground, so it tracks the cascodes' threshold and gives them about 0.7 V more gate drive than
vddl. Its values and the highest voltage that the thin-oxide pull-downs then see are given below (operating
point with the input low, and transients of the cell alone into 40 fF, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - vb (V)
     - largest sa (V)
     - vcc current at rest (uA)
   * - slow
     - 1.90
     - 1.38
     - 6.8
   * - fast
     - 1.92
     - 1.45
     - 25.2
   * - fast_hot_low
     - 1.79
     - 1.29
     - 13.2

The node sa is the drain of the thin-oxide pull-down and faces its gate, so 1.45 V stays under the
specification's 1.65 V gate rating and 2.0 V drain rating. A feed PMOS with its gate on ground would have seen
3.465 V at fast, over the 3.3 V rating for its length, and one gated from the diode stack's middle node left
the pump bench's static operating points unsolved at slow, so the feed is a diode.

With more drive the pull-downs are 12u instead of 8u. The latch PMOS stays at 1u so that the start edge
meets little opposition, and xa's rise at the pulse end gets a 6u assist: two PMOS in series from vcc, the
one next to vcc switched by xb like the latch and the one next to xa by sd, so that it is off until the start
edge has passed through the inverters and turns itself off again after the end. The assist with its xb device
next to xa slowed the start edge by a third, because the charge held between the two devices was dumped on xa
as it fell. The restoring inverter (6u/3u), the true path's first PMOS (8u) and the pass gate (3u/1.5u) were
widened for the load of both output stages, and the pass gate keeps out and outb within 20 ps of each other
at slow.

Model bench at slow (signoff sim, schematic) on the circuits described, committed as 12a3283:

.. list-table::
   :header-rows: 1

   * - Figure
     - f641d85
     - 12a3283
   * - shifters' share (fs)
     - 156.2
     - 34.2
   * - xa at the pulse start, UP (fs)
     - 403
     - 39.2
   * - xb at the pulse end, UP (fs)
     - 201
     - 21.9
   * - PFD's share (fs)
     - 132.5
     - 142.1
   * - pump's share (fs)
     - 92.5
     - 100.1
   * - charge per lead (uA)
     - 1022
     - 859
   * - pump on-time in lock (ps)
     - 827
     - 803
   * - jitter (fs) and figure of merit (dB)
     - 288, -230.23
     - 244, -231.69

The old latch stretched the difference of UP and DN widths by about 1.7 at slow, since it had not finished
switching when a pulse ended. The faster latch stretches it by about 1.5 (transients of the cell alone), so the
charge per lead fell and the pump's and the PFD's pulse-end shares rose, because the model scales every pulse
end by the pump's DC current over the charge per lead. That scaling also applies to the PFD's pulse ends,
which pass through the shifter's stretch themselves, so it understates them while the shifter stretches
strongly. Narrower pulses now pass at slow (350 ps in, 374 ps out) where none under about 520 ps did.

On the same circuits the model bench at tt gives the shifters 21.8 fs against
63.7 fs, the PFD 99.0 fs against 104.5 fs and the pump 79.3 fs against 89 fs, with a charge per lead of 958 uA,
jitter of 194 fs and a figure of merit of -233.66 dB against -233.11 dB. The pump bench puts the on-time in
lock at 592, 810 and 432 ps at tt, slow and fast, against 654, 850 and 507 ps, and every row of the pump and
lock window benches that was met stays met (signoff sim at each corner, schematic).

The shifter's bias draws 7 to 25 uA from vcc a cell (12.8 uA at tt), and the larger devices raise a
switching shifter's mean vcc current at tt from 592 to 738 uA (654 ps pulses at 500 MHz into 40 fF, transient
of the cell alone). With four shifters, two of them switching, the core draws about 1.1 mW more at tt. The
power record was not remade, so the figures of merit above are at the old power, and 1.1 mW costs 0.04 dB.

Feedback converter and TSPC stage for the edge noise
----------------------------------------------------

Once every inner node counted as an edge, the feedback chain carried the largest share of the jitter (126.5,
171.3 and 117.5 fs at tt, slow and fast, model bench in the sign-off run of f641d85). Most of it came from the
converter's amplifier output (ampout, 576 fs at tt and 650 fs at slow at the reference rate), then the TSPC
stage's output (165 and 266 fs), the converter's gate pair (188 and 196 fs), its threshold inverter (137 and
182 fs) and the TSPC stage's q node (87 and 161 fs).

- ampout behaves as an integrator of the pair's gate voltage, so near its crossing its slope grows only as the
  square root of the pair's gm over the node's capacitance, times the gate pair's slope. Tail, pair and mirror
  at four times their widths (tail rppd 4u/2.5u, pair 8u, mirror 16u) added capacitance with the current and
  took ampout at slow only from 765 to 491 fs by the edge formula on the edge check's circuit, with no
  speed-up capacitor yet. The gate pair set the pace: the divider under the second follower passed 0.55 of
  DIV4's edge, through 2.3 kOhm into the pair's gates.
- A 150 fF MIM capacitor across each divider's top resistor (10 um by 10 um) now passes the follower's edge to
  the gate nearly whole, and the divider sets only the DC level (0.85 V). Its bottom plate sits on the
  follower's emitter with 15 fF of plate parasitic. Lower divider resistances with more follower current did
  worse than the capacitor, since they added their own noise, and they cost power at vcc.
- The threshold inverter and the output inverter are 3u/6u, and the TSPC stage is wider for its larger clock
  and output loads: evaluate 3u, third stage 9u/1.4u, output buffer 2u/3u. With the third stage's pull-downs
  at 2.1u the feedback edge's duty rose to 54 % at tt and 55 % at slow, because the output's rising edge has
  one stage to the falling edge's two. The 1.4u pull-downs, the 3u evaluate devices and the 2u output NMOS bring
  it back to 50.4 to 50.6 % (50.3 % before at tt).

The chain divides faster inputs with the new converter. On the circuits of 43bd09d (chain bench, signoff sim)
it divides up to 28.25, 34.62 and 34.62 GHz at slow, tt and fast (20.00, 26.00 and 32.38 GHz in the sign-off
run of f641d85), a margin of 2.971, 2.97 and 2.388 against the chain_margin row's 1.1, with fb's duty at
50.39, 50.59 and 50.62 %. At slow_cold (``make build/crossings/chain.slow_cold.log``) it divides 21.12 GHz,
a margin of 1.981 (12.12 GHz and 1.181 before), at a duty of 52.14 %.

The pair's drain on the mirror side sits 45 mV lower than before at slow with the inputs balanced (0.226 V
over the source against 0.273 V), since the wider mirror carries its larger current at a slightly larger
drop.

.. list-table:: Chain edges at the reference rate, model bench (schematic), before (sign-off run of f641d85) and after (signoff sim model on 43bd09d)
   :header-rows: 1

   * - Edge (fs)
     - tt before
     - tt after
     - slow before
     - slow after
   * - amplifier output (ampout)
     - 576
     - 141
     - 650
     - 183
   * - gate pair
     - 188
     - 14
     - 196
     - 19
   * - threshold inverter (inverted)
     - 137
     - 42
     - 182
     - 62
   * - TSPC output (fb)
     - 165
     - 87
     - 266
     - 142
   * - TSPC q node
     - 87
     - 63
     - 161
     - 112
   * - chain's share of the jitter
     - 126.5
     - 37.5
     - 171.3
     - 61.3

The chain's vddl current rises from 0.263 to 0.955 mA at tt (chain bench on the circuits of f641d85 and 43bd09d), 0.83 mW that model/power.json does
not yet hold and that costs 0.03 dB of the figure of merit. With the power record as it
stands, the figure of merit moves from -233.11 to -234.99 dB at tt and from -230.23 to -231.89 dB at slow
(jitter 166.6 and 237.8 fs), and the chain is now the smallest of the three shares that the PFD, the shifters
and the chain hold. What is left in it is ampout and the TSPC stage's output.

The PFD's reset node and the static controls' shifter
------------------------------------------------------

Two failures came from the three changes above once they ran together in the whole core.

- **The reset node past the rails.** The PFD's reset delay was a 0.73 um inverter (MP13, MN13) driving rd,
  which only the buffer's two small gates load. Each reset edge on rstb moved the long channels' gate charge
  onto rd and kicked it to 1.68, 1.59 and 1.77 V and down to -0.33 V at tt, slow and fast (a deck of the PFD
  alone outside the project's benches: 15 fF on UP and DN, a 20 ps lead, 9 ns), so the buffer's MN14 saw 1.69 and 1.79 V on its gate at tt and fast
  in the whole core (``make soa`` on 2727e5c) against the 1.65 V rating. The delay is now a 0.16 um inverter
  into a 4 um by 4 um MIM capacitor (C5, about 25 fF) on rd, which holds rd within 0.03 V of the rails at every
  corner. The pulse into 15 fF lasts 462, 663 and 324 ps at tt, slow and fast against 483, 667 and 358 ps
  with the long channel; a 0.13 um channel gave 419, 605 and 293 ps, which leaves less room above the
  shortest pulse the UP and DN shifters pass at slow.
- **The operating point at slow.** The loop bench at slow stopped at its first run of the whole core: no
  option set found the operating point (timestep too small, first at the bias cell's XQ1; signoff sim loop
  at slow on 2727e5c, and ``make soa`` at slow the same). All sixteen shifters of the core were the new
  shifter, each with its bias stack and its assist loop. With the new shifter on UP and DN only and the old
  one on the fourteen static controls, the operating point is found with the first option set at tt, slow
  and fast; with the bias stack or the assist left out of all sixteen it was found too, so the failure is the
  number of such loops rather than one device. UP and DN now use ``lvlshift_fast``, and the enable, mute,
  hold, band and DAC bits keep ``lvlshift``, which passes no pulse and needs neither the bias nor the assist.

The three changes together, on the circuits of e55236f (signoff sim, schematic; the power record of the
same commit's loop bench at tt, 112.93 mW analog and 3.089 mW logic):

.. list-table:: Jitter by source, model bench on e55236f (fs), against the sign-off run of f641d85
   :header-rows: 1

   * - Source
     - tt
     - slow
     - fast
   * - pump
     - 77.5
     - 101.3
     - 55.5
   * - oscillator
     - 53.2
     - 48.7
     - 54.7
   * - feedback chain
     - 39.5
     - 55.5
     - 28.8
   * - PFD
     - 33.3
     - 53.0
     - 19.9
   * - UP and DN shifters
     - 21.4
     - 33.7
     - 13.1
   * - jitter (fs)
     - 112.2
     - 143.8
     - 89.8
   * - jitter in the sign-off run of f641d85 (fs)
     - 207
     - 288
     - 169
   * - figure of merit at 116.02 mW (dB)
     - -238.35
     - -236.20
     - -240.29

The figure of merit meets the -235 dB row at every corner and the -240 dB aim at fast only. The pump is now
the largest share at every corner; its on-time in lock, 569.6, 814.7 and 391.6 ps at tt, slow and fast (pump
bench on e55236f), and a charge per lead of 1.43, 1.56 and 1.47 times the DC current set it. The model scales
the PFD's pulse ends by the DC current over the charge gain; where the shifter stretches a pulse's width
difference (about 1.5 times at slow), that understates the PFD's ends.

Phase detector range at slow
----------------------------

The close state lets go of hold at whatever phase the reference and feedback edges have, so the detector must
push toward lock from up to half a period either way. At slow the PFD of 401d78c did not. Each half re-armed
only once its input and the reset rst were both low, and rst followed the later output through the delay
stage into C5 in both directions. At slow rst rose about 500 ps after the later output, UP and DN fell 150 ps
later, rst fell 370 ps after that, and the precharge node was back 230 ps later, 1.41 ns after the later input
edge (a deck of the PFD, the shifters and the pump at a lead of -450 ps, outside the project's benches). From
about 0.5 ns of lead the leading input's next edge came before that and was lost. The detector then
alternated between two pairings, whose net charge pointed away from lock and vanished near half a period, a
second lock point with a restoring slope.

.. list-table:: Pump current into vtune at vmid at slow, PFD of 401d78c (the pump bench's sign sweep, schematic)
   :header-rows: 1

   * - lead (ps)
     - -900
     - -750
     - -600
     - -450
     - -300
     - +300
     - +450
     - +600
     - +750
     - +900
   * - current (uA)
     - +17.5
     - +40.3
     - +64.1
     - -126.3
     - -99.6
     - +92.1
     - +122.2
     - -50.0
     - -22.3
     - +5.1

None of the benches had seen it. The pump sweep spanned 20 ps either side of the lock point, the settling run
started 100 ps ahead, and the model's acquisition started with no phase error.

The reset now ends as soon as both halves have reset, and a hold line keeps UP and DN high for the pulse that
the shifters need. rst is a NOR of ub and db, so it rises once both halves are set and falls as soon as they
have reset, and the halves re-arm 610 to 622, 440 to 448 and 320 ps after the later edge at slow, tt and fast
(the same deck at leads of -800 and +800 ps). UP and DN are NANDs of ub or db and the hold line holdb, which
falls with rst and rises when a stretch ends. The stretch is a ramp on an 11 fF MIM capacitor (C5), charged
once rst falls, squared by an inverter, so both pulses end on one edge of holdb as they ended on rst before.
At a 48 ps lead at slow the pulses into the shifters last 706 and 644 ps, against 726 and 664 ps before, so
the shortest pulse stays above the one the shifters pass. holdb must fall before the reset pulls ub high, and
leads it by 87, 59 and 42 ps or more at slow, tt and fast. The keepers take their drive from a small inverter on
ub, since UP now outlasts ub: driven from UP, as before, they pulled an armed half's ub low during the stretch
and set it with no edge. A faster release alone (rst driven by a NOR of rstb and rdb, with wider precharge
devices) still left 1.18 ns at slow with a 110 ps longer pulse.

The decks that start in lock force ub and db high at the operating point, both halves clear. Forcing the reset
high, as the decks did before, now holds UP and DN high through the stretch at the start, and the lock window
detector's sampling flip-flop then came up set, so late rose at the first reference edge.

.. list-table:: PFD with the hold line (the whole .ci/run of 2fff8bd, schematic, DIV1 extracted; re-arm and hold figures from the deck above)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - leads of 300 to 900 ps either way with the wrong sign or under 20 uA (pump bench)
     - 0
     - 0
     - 0
   * - pump current at -900 and +900 ps (uA)
     - -198.9, +195.4
     - -173.3, +201.8
     - -218.1, +209.7
   * - half re-armed after the later edge, leads of -800 and +800 ps (ps)
     - 440, 448
     - 610, 622
     - 320, 320
   * - holdb's fall ahead of ub's reset (ps)
     - 59 to 67
     - 87 to 91
     - 42 to 49
   * - UP and DN at the pump in lock (ps)
     - 583, 566
     - 792, 779
     - 422, 405
   * - the same with the PFD of 401d78c (ps)
     - 570, 553
     - 815, 801
     - 392, 375
   * - lock window margin over the longest pulse in lock (ps)
     - 254
     - 378
     - 181
   * - lock_ps from the feedback and from the reference 750 ps ahead (ps)
     - 15.3, 8.8
     - 7.7, 9.0
     - 11.1, 9.6
   * - PFD share of the jitter (fs)
     - 31
     - 49
     - 18
   * - figure of merit at 116.02 mW (dB)
     - -238.44
     - -236.43
     - -240.33
   * - enable to lock flag, acquisition from half a period included (us)
     - 15.34
     - 15.37
     - 15.30

Every row of the pump, lock window, loop and model benches is met at every corner but the on-time row,
which was open before. The PFD's share falls because the ends of UP and DN now come from their output stages
alone, and the model counts the shared hold line as it counted the reset.

