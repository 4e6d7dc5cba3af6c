Design notes
============

Each note records a failure met while the first-cut cells were designed, with its cause and the fix taken.
Figures come from schematic simulations with the kit's estimated wire loads, at the corner named.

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

First divider and its load DAC
------------------------------

- Loads of 10 to 80 um were too resistive for 22 GHz at slow. They are 96 um wide.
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

I/Q buffers and phase error
---------------------------

- I and Q sources that started from their peaks gave 1.8 degrees of error with no mismatch, since the HBTs'
  self-heating takes about 5 ns. Every bench source now starts at its common mode.
- The kit draws HBT mismatch per device, not per emitter area, so a pair of one device a side gave 1.5 to
  2 degrees rms. The buffer pair is eight Nx=1 devices a side.
- An input emitter follower added its own VBE mismatch and was removed.

Charge pump
-----------

- UP and DN differed by 4 % from the drain voltages of the reference mirror. MP2 and MP5 were resized.
- Switch kickback on the cascode gates cut the charge gain to 73 %. The cascode gates carry 0.5 pF each.
- The hold switch let vtune move 106 mV with the pump fully on. It is 40 um wide.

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
  slower than the model. No fix is in yet, and the row model_agreement stays open.
