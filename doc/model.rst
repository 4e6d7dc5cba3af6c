Phase-domain model
==================

The model describes the loop as a type II, third-order charge-pump PLL in the phase domain. Its parameters
come from block simulations that the model bench (``benches/model.tcl``) runs at each corner on the
schematics, so every figure it gives is a model figure fed by that corner's transistors. The model itself is
``model/pll_model.py`` (NumPy and SciPy). ``model/step.py`` predicts the phase error of a step for the loop
bench from the same equations. With ``--dynamics`` it reads only the pump's charge gain and offset,
the filter, the delays and the held-vtune lock points, and gives the bandwidth, phase margin and lock time
without the noise sources; the dynamics bench (``benches/dynamics.tcl``) runs it that way.

Loop equations
--------------

The filter is R in series with C1, both across C2 at vtune:

.. math::

   Z(s) = \frac{1 + sRC_1}{s(C_1 + C_2)\,(1 + sRC_s)}, \qquad C_s = \frac{C_1 C_2}{C_1 + C_2}

With Kvco in Hz/V and phases in radians, the open-loop gain is

.. math::

   G(s) = \frac{I_{cp} K_{vco} Z(s)\, e^{-s\tau}}{N s}

where N is 32 and tau is the loop delay. The loop bandwidth is the unity-gain frequency of G, and the phase
margin is read there as 180 degrees plus the phase of G. The closed-loop -3 dB frequency of G / (1 + G) is
printed beside them and is never used in place of the bandwidth.

The step model is sampled once a reference cycle. Each cycle the pump's net charge Icp (e - offset) lands on
C2 as one impulse, tau after the reference edge, where e is the feedback edge less the reference edge. Between
impulses C1 and C2 share charge through R and the oscillator runs at Kvco times the distance of vtune from its
locked value, so e falls by Kvco / (N fref) times the integral of that distance. The propagation between
impulses is exact (a matrix exponential), and the pump pulse's own width is neglected. The loop therefore
settles at the pump's zero-charge offset and not at zero.

The loop bench compares the step model with its settling run, and gives it only that run's start (the first
phase error and vtune). Everything else comes from the bench's own block runs at the lock point: the pump's
charge gain, zero-charge offset and delay from a pump sweep with vtune held there, and R, C1 and C2 fitted
(``model/fit_filter.py``, the model bench's fit) to the impedance at vtune from 10 kHz to 1 GHz with the filter
cell, the pump (off), vtwin and the oscillator's 0.3 pF stand-in, the same load that the settling run puts on
vtune. The vtune rise of the transistor run (correction_size) is
compared with the same charge gain and filter.

Parameters
----------

.. list-table:: Sources of the model's parameters (model bench, schematic)
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Run that gives it
   * - trim code and bands
     - the shared trim and band search (``search::trim`` at 500 MHz, ``search::band`` at every reference from
       487.5 to 512.5 MHz in steps of 2.5 MHz), on the oscillator loaded by DIV1 and its loads
   * - tuning curves
     - the oscillator deck of the search on every chosen band, with vtune held for 2 ns, ramped over 8 ns
       across the band's lock points and on to at least vmid + 0.25 V, and held for 1.5 ns. Each eight cycles
       give one point of frequency against vtune. The varactor follows the ramp with a lag, so every point is
       moved back by the vtune shift that the held end shows. Where the curve meets 32 fref is the first
       estimate of each reference's lock point.
   * - lock points, Kvco
     - two 2 ns runs of the same deck with vtune held at each estimate and 100 mV below it, since the
       ramp's lock points lie high (see below), the frequency counted from 1 ns, and one more run 50 mV
       beyond the lock point where the first two do not bracket it. Kvco is the slope of the line through the two neighbouring points that bracket the lock point,
       and the lock point is where that line meets 32 fref. The ramp's lock point and slope are printed
       beside them.
   * - Icp (detector gain)
     - the charge gain below: the pump's net charge per second of lead. The shifters stretch the UP/DN
       width difference, so it exceeds the DC current (the mean of the UP and DN currents at vmid, from an
       operating point of bias, shifters and pump), which is printed beside it
   * - offset, on-time, charge gain
     - the pump swept at -20, 0 and 20 ps of feedback lag, clocked through the reference buffer of kit
       inverters and the TSPC stage that drives the PFD on the chip, then the shifters and the pump into vtune
       held at vmid. The offset is where a line through the net charge of settled cycles crosses zero, and the
       on-time is the mean width of up_h and dn_h at that offset.
   * - R, C1, C2
     - a three-element fit to the AC impedance at vtune, with the filter cell, the muted oscillator's tuning
       port and the pump's output. The cell alone is fitted as well and printed as a comment.
   * - tau
     - the delay from the oscillator's edge through DIV1, DIV2 to DIV4, the converter and the TSPC stage to
       fb, plus the delay from refb to the pump's up_h
   * - oscillator noise
     - 16 differential kicks of 1 fC in one transient at 200 steps a cycle, each kick's phase shift measured
       against an unkicked run of the same deck, and .noise of the tank current at the 16 bias points. At
       each point tp and tn are held by sources and every inner node of the oscillator cell by a 1 MH choke
       at its value in the unkicked run, so that the pair's capacitively coupled bases, the varactor wells
       and the bank's switch nodes sit where the cycle puts them. The output path (the followers' emitters
       and everything they drive inside the cell) and the bias are left to the operating point: the output
       path reaches the tank only through the followers' base currents, and held where the followers slew
       it carries their load's charging current as DC, at which the operating point does not converge. The
       bench prints the outputs, vbn and some held nodes against the transient.
   * - bias-line noise
     - seven 2 ns runs of the oscillator deck, one without a push and one with a DC current into each bias line
       (the tail base, the four well taps, the core's base feed), give each line's frequency sensitivity from
       1 ns on. At each of the 16 held points, .noise of a controlled source that sums each line's voltage times
       its sensitivity gives the frequency noise of the lines together, every device and flicker included, from
       10 kHz to 100 MHz; the mean over the points is the density
   * - pump noise
     - .noise of the output current with UP and DN both on, from 10 kHz to 100 MHz
   * - edge noise
     - for every stage from the reference buffer to the shifters and from DIV2 to the TSPC stage, and for DIV1
       and the I/Q buffer, .noise at 1 GHz of the current into its output with every port held by a source and
       every inner node held by a 1 MH choke at its value at the output's crossing, and the slope, swing and
       drive current of that crossing in the transient. The same deck's AC current at 1 GHz gives the stage's
       own capacitance and conductance at the node. Without the inner holds the master latch of a CML
       divider that holds its state is read at its balanced point, where its noise current is about 3.5 times
       higher (DIV2, model bench at tt, DIV1 extracted: 42.8 against 12.2 pA/rtHz). Each inner switching node
       of a multi-stage cell is a stage of its own (see below).

Noise and jitter
----------------

Jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.
It is integrated from 10 kHz to 100 MHz at the I/Q output. Output jitter in seconds is the same at 16 and
8 GHz, so the phase noise at the I/Q output is the oscillator's divided by 4 in power.

.. list-table:: Noise sources
   :header-rows: 1
   :widths: 22 78

   * - Source
     - Density
   * - oscillator
     - The mean over the cycle of the squared sensitivity (radians a coulomb) times the tank's differential
       noise current gives S(f) = mean(h² i²) / (2 pi f)², shaped by 1 / (1 + G). Flicker noise is left out.
   * - oscillator bias lines
     - The frequency noise of the bias lines S_f(f) gives S(f) = S_f / f² / (2 pi fvco)² in seconds² a hertz,
       shaped by 1 / (1 + G). The core pair's own low-frequency noise reaches the frequency through no bias
       line and is not in it.
   * - pump
     - The output noise current times the on-time's share of the period, referred to the PFD's input through
       Icp / Tref, shaped by G / (1 + G).
   * - filter resistor
     - 4kTR in series with R and C1, seen at vtune across C2, through Kvco / f, shaped by 1 / (1 + G).
   * - reference buffer, PFD, shifters, feedback chain
     - One jitter sample a reference cycle, sigma² = i² T' / (2 I²), where i² is the stage's noise current
       density and I the current that drives the edge (into the load, measured, plus the stage's own
       capacitance times the slope). T' = (tau / 2)(1 - exp(-2 T / tau)) is the time over which the node
       gathers the noise: T, the swing over the slope, is the length of the edge, and tau = I / (g slope) the
       time constant in which the stage's own conductance g at the node lets it leak away (T' = T for
       g = 0, longer than T for a regenerating latch, where g is negative). The samples are white up to
       fref / 2 and shaped by G / (1 + G). Both ends of the UP and DN pulses are counted.
   * - DIV1 and I/Q buffer
     - The same edge jitter at 8 GHz, outside the loop and unshaped.

Multi-stage cells
-----------------

A cell whose edge passes through inner nodes gives one stage for each of them, and each stage is read at its
own crossing in the transient with its own slope, swing and noise. The stages of a cell's edge are listed in
``benches/lib/edges.tcl`` by the cell's output port and direction, in path order, so a new cell needs only its
entry there. A cell that has inner nodes and no entry stops the bench.

.. list-table:: Inner stages
   :header-rows: 1
   :widths: 22 30 48

   * - Cell
     - Edge
     - Inner nodes, in path order
   * - pfd
     - up and dn rising
     - ub (db)
   * - pfd
     - up and dn falling
     - a, ub (b, db)
   * - lvlshift_fast (UP and DN)
     - out rising
     - xa, s, sd
   * - lvlshift_fast (UP and DN)
     - out falling
     - inb, xb, xa, s, sd
   * - c2c
     - out rising and falling
     - gatep and gaten (differential), ampout, inverted
   * - tspc2
     - out rising
     - q
   * - tspc2
     - out falling
     - second, q

Going back from the output's crossing, each inner node is read at its last crossing (mid-swing, or zero for a
differential pair) within 0.5 ns before the next stage's. Its .noise runs with the node held by a source,
the other stage nodes of the same edge held by sources at their values then, and every other inner node held
by a choke, so that each device's noise is counted at its own node once. An inner node drives no load of its
own, and I is its capacitance, read from the same deck at 1 GHz, times the slope. A delay stage moves the
output's edge by its own jitter, so every stage is taken at its own sigma. The CML dividers, DIV1 and the I/Q
buffer switch in one stage and are read at their outputs. The stages of one edge are copies of the cell in one
deck, and the decks run side by side.

The falling edges of UP and DN end the pump's pulses at the reference rate. A late end moves the DC current
Icp_dc for its delay, while the loop reads a lead through the charge gain Icp, so each end's sigma is taken
times Icp_dc / Icp. The PFD's hold line (holdb) ends both pulses together and moves no net charge, so each
end is read at its output stage alone.

The figure of merit is 10 log10(sigma² P / 1 mW), with sigma the jitter at the corner and P the power at tt
from both supplies and the logic, read from ``model/power.json``. ``make power-record`` writes that file from
a loop bench run at tt and a flow bench run, and the two benches print their power over it, which project rows
hold within 0.2 % above and 2 % (5 % for the logic) below.

The reference source is noiseless. The jitter that a -150 dBc/Hz floor at 500 MHz would add through
G / (1 + G) is printed on its own line (``reference_floor_fs``) and is never part of ``jitter_ps``. The plot
``doc/plots/phase_noise.png`` shows each source at the I/Q output at the worst lock point at tt. ``make plots``
remakes it, and the one in this release comes from the tt run in the results below.

Edge check
----------

``make edge-check`` (``benches/edgecheck.tcl``) checks the edge formula against a transient. The converter and
the feedback TSPC stage run as the chain has them, with DIV4's output at 1 GHz through 610 ohm and the TSPC
stage loaded by the counter's first stage and the PFD's fb input. A quiet run gives each stage's crossing, and
the model bench's decks give its noise, capacitance and conductance. A second run adds, at each stage's node,
a Gaussian current held for 1 ps (an ngspice trrandom source, seed 7), whose density 2 sigma² x 1 ps is the
stage's .noise density, and a third run has the same sources at zero. The rising edges of c1g and fb from
20 ns to 420 ns are compared with their own phase class, since the loads pull alternate edges apart by a few
picoseconds, and the third run gives the numerical floor.

.. list-table:: Edge check at tt (schematic, commit 154a5cf, ``make edge-check``, 1,810 CPU-seconds)
   :header-rows: 1

   * - Node
     - Edges
     - Transient (fs)
     - 95 % interval (fs)
     - Floor (fs)
     - Edge formula (fs)
     - Without the leak (fs)
   * - c1g (converter)
     - 401
     - 585.4
     - 547 to 629
     - 0.41
     - 633.9
     - 1237.4
   * - fb (converter and TSPC stage)
     - 201
     - 701.2
     - 639 to 777
     - 0.66
     - 659.1
     - 1263.0

Without the leak the formula read the converter 2.1 times high, mostly at ampout (923 fs) and at the
differential gate pair (802 fs), whose edges last 180 and 100 ps while their nodes settle in 140 and 23 ps.
With it the converter's figure lies 8 % above the transient, just outside the interval, and fb's lies inside.
The column without the leak comes from a run of 06d431f, whose transients gave the same figures.

Tuning window and lock time
---------------------------

``vtune_margin_v`` is the smallest distance of a lock point from 0.6 V and from vcc - 0.6 V over the whole
reference range, each lock point taken from the held runs on the band that the search chooses at that
reference.

``lock_time_us`` is counted at the lowest reference, 487.5 MHz, with clk at a quarter of it. The calibration
steps are read from the windows and waits in ``rtl/pll_ctrl_pkg.sv``:

.. list-table:: Lock time
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Cycles of clk
   * - bias and oscillator settle
     - START_SETTLE
   * - divider trim
     - TRIM_BITS x (TRIM_SETTLE + 2^TRIM_STEP_EXP) + TRIM_SETTLE + 2^TRIM_FINAL_EXP
   * - band search
     - BAND_BITS x (BAND_SETTLE + 2^BAND_STEP_EXP) + 2 x (BAND_SETTLE + 2^BAND_FINAL_EXP)
   * - handshakes
     - 5 for each of the TRIM_BITS + 1 + BAND_BITS + 2 windows
   * - lock detection
     - LOCK_REF_CYCLES reference cycles and 2 cycles of the synchroniser

The loop's acquisition is added. It starts when the hold switch lets go, with vtune at vmid, and ends when
the phase error stays within 100 ps of the offset. The close state lets go at whatever phase the two edges
have, so the step model runs it from no phase error and from half a reference period either way, with each
reference's lock point and Kvco, and the slowest is kept. The step model is linear in the phase error, which
holds while the error stays within the detector's range (the PFD re-arms 0.32 to 0.62 ns after the later
edge, so it keeps its sign to 1.38 ns of lead at slow), and a start whose error reaches a whole period stops
the model with an error instead of a lock time. The slowest start is half a period from the lock point, and
its error peaks at 1.02 to 1.03 ns (model bench in the run of 2fff8bd). The 100 ps window is tighter than the
phase error that sets the lock window detector's late flag (222 to 467 ps over the corners and both signs,
lockwin bench in the same run), so for these starts the acquisition time is an upper bound.

Results
-------

The model's figures at tt, slow and fast, with the jitter by source, are in the datasheet, from the sign-off
run of the release. They come from the model, fed by the schematic block runs of the model bench at each
corner.

The first runs of the model bench found a flat stretch in the oscillator's tuning curve just below vmid, where
the gain fell to 30 to 60 MHz/V at fast and to 155 to 175 MHz/V at tt and slow. About half of the lock points
fell in it, so the smallest bandwidth was 0.75 MHz at fast and the margin 29 degrees. The varactor was rebuilt
as four slices a side whose C-V steps tile the window (see the design notes), after which every bandwidth and
margin row is met at every corner.

The tuning curves are taken from an 8 ns vtune ramp a band, with the points moved back by the lag that the
ramp's held end shows. The varactor is still settling during that held end, so the ramp reads 5 to 40 MHz
below runs held at the same vtune, its lock points lie 0.02 to 0.11 V high and its slope reads up to
16 % low (model bench at tt, slow and fast, DIV1 extracted). The lock points and Kvco that the model uses
therefore come from the held runs, whose frequency holds within 1.5 MHz from 1 ns to 4 ns at tt.
