Datasheet
=========

melody-quad is a 16 GHz integer-N synthesiser on IHP SG13G2 for a two-way interleaved ADC: a 500 MHz
reference, N = 32, and 8 GHz I and Q clocks from a CML divide-by-2 (DIV1) whose self-oscillation frequency is
tuned through the gate voltage of its PMOS loads by a 6-bit load DAC.

Every circuit figure below marked "DIV1 extracted" was simulated with DIV1 as drawn: the netlist that
signoff extracts from its layout, with capacitance only, and every other cell on its schematic with the kit's
estimated wire loads (cap_cpara) and the junction areas that the kit's MOS models take from the device sizes.
Figures marked "schematic" come from runs made before DIV1 was drawn, with its schematic and a 5 fF estimate
a net. The loop's bandwidth, phase margin, jitter and lock time come from the phase-domain model
(``doc/model.rst``), whose parameters the model bench measures at the same corner; those figures are marked
"model". Corners are those of the sign-off configuration: tt (27 C, 3.3 V and 1.2 V), slow (ss with wcs
passives, 105 C, 3.135 V and 1.14 V) and fast (ff with bcs passives, -40 C, 3.465 V and 1.26 V).

"The sign-off run" below is ``.ci/run`` on a clean clone of commit 4700030 (``signoff run
signoff/pll.toml`` and ``signoff run signoff/div2iq.toml``, whole), the last commit before the benches were cut
to what their rows judge. The run of 543868d carries the cut benches on the same circuits and printed the same
worst figure for every row of that run but the three band rows; the band rows and the CPU table come from it.
"The run of 2fff8bd" is the latest ``.ci/run`` on a clean clone, alone on the machine, which the README's
table comes from. Against the run of f413422, the one before, it carries a PFD that re-arms each half a few
gate delays after the later edge and holds UP and DN through a separate stretch (design notes, "Phase detector
range at slow"), the pump bench's sign sweep over the phase range, the loop bench's settling runs from 750 ps
either way, the model's acquisition from half a reference period either way, and the detector lines of the
logic bench's tables remade on the new PFD. The run of f413422 had carried, against that of f641d85, faster
edges in the PFD, a shifter of its own for UP and DN (``lvlshift_fast``: cascodes on an in-cell bias and a
pull-up assist; the static controls keep ``lvlshift``) and a faster feedback converter and TSPC stage (design
notes, "PFD reset edge", "Shifter latch edges at slow", "Feedback converter and TSPC stage for the edge
noise" and "The PFD's reset node and the static controls' shifter"), and the power record of those circuits.
Against 543868d the run of f641d85 had carried the model's inner edges and pulse ends (``doc/model.rst``),
the loop bench's step model from its own block runs, and the oscillator's mute that opens the tail's emitter
("Oscillator and pump"). The model bench's table, the loop table, the pump and lock window figures and the
CPU table below come from the run of 2fff8bd; the oscillator, the dividers and the I/Q path are unchanged
since 543868d, and the tables that name the sign-off run keep its figures. Every row of the specification is
met in these runs. The project rows not met stand in ``signoff/pending``: the pump's on-time in lock
(``pump.on_time_ps``, 250 ps) and the sigma of the I/Q skew under mismatch (0.5 deg). A steered pump and a
retimed feedback edge were built and benched but are not in the product (``doc/design_notes.rst``, "Steered
pump left out" and "Retimed feedback edge, not built"). Figures from other runs name them where they stand:
the whole transistor loop run, the crossings and the logic's per-cycle lock times come from earlier states,
and the safe operating area is that of e55236f, before the PFD of 71a424f.

Loop
----

The loop is closed by the two-run method, because the whole core on transistors costs about 12 CPU-seconds a
nanosecond at tt and a 0.6 us run takes about two CPU-hours. The settling run simulates the bias cell, the
reference buffer, the PFD, the level shifters, the pump, the filter, the CML-to-CMOS converter and the TSPC
stage as transistors. The oscillator and DIV1 to DIV4 are behavioural. The oscillator follows the tuning curve
of the chosen band at that corner, measured with the bias cell and with DIV1, its DAC and its loads on the
oscillator, at vmid, at the secant steps that find where the curve meets 32 fref, and 50 mV either side of
that lock point. The behavioural DIV4 drives the converter at the output levels of DIV4 in the transistor
run, so the feedback reaches the PFD through the cells that drive it on the chip. The settling run starts
with vtune 20 mV above the lock point and the reference 100 ps ahead. The close state lets go of hold at
whatever phase the two edges have, so two more settling runs start from the same vtune with the feedback
750 ps ahead of the reference and 750 ps behind it, and rows hold each to the lock and settle limits. The PFD
re-arms each half 0.62, 0.45 and 0.32 ns or less after the later edge at slow, tt and fast (design notes,
"Phase detector range at slow"), so it loses no edge within half a period of lead, and the pump bench's sign
sweep holds the sign of the pump current from -900 to +900 ps (row detector_sign). The pump therefore pushes
toward lock from any closing phase at every corner.

The transistor run simulates the whole core for ten reference cycles from the codes of the calibration, with
vtune at the lock point. The feedback chain starts by self-oscillation and its first cycle is irregular, so
the reference has one edge on the first feedback edge, which leaves the pump's charge near zero, and its
next edge 100 ps ahead of the second. The vtune rise over the first three measured cycles is compared with
the rise that three charges of the pump's charge gain times the measured lead, less the settling run's static
offset, give on R, C1 and C2, read at the same times. The charge gain, with the pump's offset and delay, comes
from a pump sweep with vtune held at the lock point, and R, C1 and C2 from a fit to the impedance at vtune with
the filter, the pump, vtwin and the oscillator's stand-in. The model's step response with the same figures, and
nothing from the step itself but its start, is compared with the settling run over the whole run
(model_error_pct).

.. list-table:: Loop bench (the run of 2fff8bd, DIV1 extracted)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - DIV1 trim code
     - 31
     - 47
     - 13
     - calibration, shared trim deck
   * - band code
     - 9
     - 13
     - 5
     - calibration, oscillator deck
   * - lock point (V)
     - 1.716
     - 1.314
     - 1.694
     - tuning curve of the chosen band
   * - oscillator gain at the lock point (MHz/V)
     - 333
     - 337
     - 354
     - tuning curve of the chosen band
   * - pump current at the lock point (uA)
     - 651.3
     - 578.5
     - 733.6
     - pump operating point
   * - charge per lead in the pump sweep at the lock point (uA)
     - 984.4
     - 891.1
     - 1147.0
     - pump sweep, vtune held
   * - initial phase error (ps)
     - 99.8
     - 99.8
     - 99.9
     - settling run
   * - lock_ps, largest error over the last 20 cycles
     - 11.66
     - 1.89
     - 10.26
     - settling run
   * - settle_ps, peak-to-peak over the last 20 cycles
     - 0.88
     - 1.25
     - 0.66
     - settling run
   * - lock_m750_ps and settle_m750_ps, from the feedback 750 ps ahead (ps)
     - 15.28, 1.54
     - 7.73, 2.32
     - 11.08, 0.83
     - settling run from -750 ps
   * - lock_p750_ps and settle_p750_ps, from the reference 750 ps ahead (ps)
     - 8.78, 1.89
     - 9.00, 2.63
     - 9.64, 0.98
     - settling run from +750 ps
   * - oscillator cycles in a feedback cycle
     - 32 to 32
     - 32 to 32
     - 32 to 32
     - transistor run
   * - vtune at the first measured reference edge (V)
     - 1.712
     - 1.313
     - 1.691
     - transistor run
   * - vtune rise over the first three cycles (mV)
     - 48.4
     - 48.8
     - 55.2
     - transistor run
   * - the same, predicted from the charge gain and the measured lead less the static offset (mV)
     - 48.3
     - 48.1
     - 58.8
     - transistor run and filter values
   * - ratio of the two
     - 1.003
     - 1.015
     - 0.939
     - transistor run
   * - detector gain, charge per lead (uA)
     - 987
     - 904
     - 1077
     - transistor run
   * - model error on the phase step, share of the step (%)
     - 10.12
     - 8.81
     - 8.97
     - model against settling run
   * - power from both supplies (mW)
     - 112.95
     - 116.30
     - 108.21
     - transistor run

The lock transient at tt is ``doc/plots/lock_transient.png`` (the three settling runs at tt of the run of
2fff8bd, DIV1 extracted, plotted from their phase error files; the whole transistor run is not drawn). Power at
tt is 112.95 mW, against 112.93 mW in the run of f413422. The measured vtune rise over the first three cycles
agrees with the one predicted from the pump sweep's charge gain within 6.1 % at every corner (ratio 0.939 to
1.015, against 1.000 to 1.021 in the run of f413422); the change at fast, which came with the new PFD, was not
looked into. The charge per lead is still 1.5 to 1.6 times the pump's DC current, because the UP and DN
shifters stretch the UP/DN width difference ("Detector gain and the shifters at slow" in the design notes).

The whole core on transistors over 0.6 us (``make loop-full``, started from the same vtune and 100 ps lead
as the settling run) was run once at each corner, the three in parallel outside CI, on a copy of commit
eb5d03e (DIV1 extracted, the followers DC-coupled into DIV1 and the pump at 262 uA at tt), beside a sign-off
run at nice 19. It was not rerun on the circuits of the sign-off run (the pump's reference branch and
switches, the smaller DIV3 and DIV4, the oscillator's bias filters, the drawn PFD and the pump at three times
its current are not in it), so the settling run's figures in the table below are those of eb5d03e's run too.
A run at tt on commit e714beb was stopped unfinished after about 9,000 CPU-seconds, so that the sign-off run had the
machine to itself, and gave no figure. Two runs at tt on the circuits of f413422 were stopped unfinished too,
before the whole .ci/run and after it, since neither could end in the time left: one thread takes about 2.7
hours alone, and eight ngspice threads ran slower than one (the core's second first-edge run took 78 s of wall
time with eight against 55 s with one), so the whole transistor run of the current circuits is still to be
made.

.. list-table:: Whole transistor loop (make loop-full) beside the settling run of the two-run method
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - lock_ps, whole transistor run (ps)
     - 9.669
     - 22.023
     - 14.148
   * - settle_ps, whole transistor run (ps)
     - 2.354
     - 2.903
     - 1.738
   * - lock_ps, settling run (ps)
     - 10.12
     - 22.07
     - 14.65
   * - settle_ps, settling run (ps)
     - 2.39
     - 2.95
     - 1.74
   * - vtune at the end, whole transistor run (V)
     - 1.692
     - 1.274
     - 1.679
   * - power, whole transistor run (mW)
     - 106.04
     - 110.47
     - 100.65
   * - CPU seconds of the whole run
     - 9,644
     - 10,103
     - 12,470

At every corner the whole transistor run meets the lock and settle rows and agrees with the settling run
within 0.6 ps on lock_ps and 0.05 ps on settle_ps (fast finished after the commit that first recorded tt and
slow). The last runs on record, on an
earlier state with the earlier varactor and DIV1 and a 292 uA pump, are below.

.. list-table:: Settling run and whole transistor run at tt, earlier state (schematic)
   :header-rows: 1

   * - Figure
     - settling run, earlier state
     - whole transistor run, earlier state (make loop-full)
     - whole transistor run, before the fixes of the loop review (make loop-full)
   * - start
     - vtune 20 mV above the lock point, reference 100 ps ahead
     - the same
     - vtune at 1.428 V, the lock point of the linearised oscillator
   * - lock_ps (ps)
     - 2.77
     - 2.78
     - 1.54
   * - settle_ps (ps)
     - 2.47
     - 2.46
     - 2.92
   * - vtune at the end (V)
     - 1.240, the lock point of the tuning curve
     - 1.234
     - near 1.23
   * - CPU seconds
     - 1050, the whole loop bench
     - 7,190 for the 0.6 us run, 7,418 for make loop-full
     - 7,349

On that earlier state the settling run's phase error stayed within 7.1 ps of the whole transistor run's,
cycle by cycle from the first measured reference edge.

Phase-domain model
------------------

The model bench measures the pump (DC current, charge per lead over a -20 to +20 ps sweep with the chip's
edges, on-time and offset in lock), the filter, the oscillator's gain over the bands in use and the chain's
delays at each corner, and runs ``model/pll_model.py`` on them. The oscillator's gain at each lock point
comes from two 2 ns runs with vtune held either side of it. Each noise point holds every inner node of the
oscillator cell and of each chain stage at its transient value through a 1 MH choke. The detector gain is the
measured charge per lead, which is 1.2 to 2.2 times the DC current because the level shifters stretch the
UP/DN width difference (``doc/design_notes.rst``, "Detector gain and the shifters at slow"). Every inner
switching node of the PFD, the shifters, the converter and the TSPC stages is an edge of its own at its own
crossing, and the ends of the UP and DN pulses are counted at the reference rate, taken times the DC current
over the charge gain. ``doc/model.rst`` gives the model's equations and the check of the edge formula against a
transient with seeded noise sources.

The dynamics bench runs the same trim, band search, held-vtune gains, pump sweep, chain delay and filter runs
(``benches/lib/loopgain.tcl``) at the lock points of 487.5, 500 and 512.5 MHz only, and the model without its
noise sources (``pll_model.py --dynamics``). Its bandwidth and margin rows are judged at slow and are the
target of the planted filter fault, so that the fault reruns a bench of about 500 CPU-seconds instead of the
model bench. In the run of 543868d it gave 4.73 to 5.49 MHz and 55.2 deg at slow; with the narrow filter
resistor planted, 7.61 MHz and 32.9 deg, so the fault fails the phase margin row as well as the bandwidth's.

.. list-table:: Model bench (the run of 2fff8bd, model with parameters from the benches, DIV1 extracted)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - loop bandwidth over the bands in use (MHz)
     - 3.87 to 4.97
     - 3.92 to 4.82
     - 4.39 to 5.11
   * - closed-loop 3 dB bandwidth (MHz)
     - 6.08 to 8.06
     - 6.34 to 8.01
     - 6.83 to 8.09
   * - smallest phase margin (deg)
     - 59.7
     - 58.0
     - 60.5
   * - random jitter at the I/Q output, 10 kHz to 100 MHz (ps)
     - 0.111
     - 0.140
     - 0.089
   * - figure of merit, 10 log10(sigma^2 P / 1 mW) with P at tt (dB)
     - -238.44
     - -236.43
     - -240.33
   * - of which the pump (fs)
     - 77
     - 97
     - 56
   * - of which the PFD (fs)
     - 31
     - 49
     - 18
   * - of which the UP and DN shifters (fs)
     - 23
     - 35
     - 14
   * - of which the oscillator (fs)
     - 53
     - 48
     - 54
   * - of which the oscillator's bias lines (fs)
     - 17
     - 19
     - 20
   * - of which the feedback chain (fs)
     - 40
     - 57
     - 29
   * - of which the filter resistor, reference and output buffers (fs)
     - 14, 11, 3
     - 16, 19, 3
     - 11, 7, 3
   * - pump DC current and charge per lead (uA)
     - 651, 993
     - 579, 880
     - 734, 1141
   * - pump on-time in lock, the longer of UP and DN (ps)
     - 576
     - 787
     - 415
   * - filter R (kohm), C1 and C2 (pF), fitted
     - 3.01, 53.2, 3.60
     - 3.36, 58.5, 3.94
     - 2.69, 47.8, 3.27
   * - oscillator gain at the lock points in use, held-vtune runs (MHz/V)
     - 277 to 367
     - 291 to 369
     - 304 to 360
   * - distance of every lock point from the window ends (V)
     - 0.73
     - 0.66
     - 0.79
   * - enable to lock flag, both calibrations included (us)
     - 15.34
     - 15.37
     - 15.30
   * - CPU seconds (in the loaded whole run)
     - 2259
     - 2361
     - 3085

The figure of merit takes the jitter at each corner and the power at tt from both supplies and the logic,
116.02 mW in ``model/power.json`` (the transistor loop run at tt, 112.93 mW, and the logic's 3.089 mW from its
flow). With every inner node and the pulse ends counted it is -238.44, -236.43 and -240.33 dB at tt, slow and
fast, against -238.35, -236.20 and -240.29 dB in the run of f413422, before the PFD's reset and hold were
split, and -233.11, -230.23 and -234.89 dB in the run of f641d85, before the PFD's, the shifters' and the
converter's edges were made faster. The PFD's share is 18 to 49 fs, against 20 to 53 fs in the run of
f413422, since the ends of UP and DN now come from their output stages alone. The pump is the largest share at
every corner (56 to 97 fs), since UP and DN stay on for 415 to 787 ps in lock and its charge per lead is 1.52
to 1.55 times its DC current (model bench). The oscillator's bias lines, counted from .noise of the
oscillator deck at its held points, add 17 to 20 fs after their filters. The model scales the PFD's pulse
ends by the DC current over the charge gain; where the shifters stretch a width difference, that understates
them.

The phase noise by source at tt is ``doc/plots/phase_noise.png`` (the model bench at tt of the run of 2fff8bd,
model, DIV1 extracted, plotted from its phase_noise.csv).

Divider and I/Q
---------------

.. list-table:: Divider, iq and chain benches (the sign-off run, DIV1 extracted)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - DIV1 trimmed code, divider bench
     - 31
     - 47
     - 13
   * - fso at the trimmed code (GHz)
     - 15.87
     - 16.09
     - 16.05
   * - fso at code 0 and at code 63 (GHz; the sign-off run of 4700030, since the sign-off now runs code 63 at slow and code 0 at fast only, 19.02 and 12.75 GHz again in the run of 543868d)
     - 7.06, 23.31
     - 4.02, 19.02
     - 12.75, 29.00
   * - lowest divided input at 300 mV, trimmed code and its neighbours (GHz)
     - 6.00 (search floor)
     - 7.52
     - 6.00 (search floor)
   * - highest divided input, same (GHz)
     - 25.67
     - 21.93
     - 31.33
   * - DIV1 current and load DAC current (mA)
     - 8.80, 0.27
     - 9.94, 0.24
     - 7.64, 0.30
   * - DIV1 trimmed code with the oscillator driving it, iq bench
     - 33
     - 47
     - 15
   * - I/Q phase error at 8 GHz into 150 fF, rising edges, no mismatch (deg)
     - 0.056
     - 0.043
     - 0.067
   * - the same on the falling edges (deg)
     - 0.058
     - 0.036
     - 0.076
   * - the same at DIV1's outputs, rising edges (deg)
     - 0.045
     - 0.036
     - 0.064
   * - DC offset of the clock at DIV1's clock pairs (mV)
     - -1.00
     - 1.53
     - 0.18
   * - I/Q buffer output swing (mV) and edge (mV/ps)
     - 528, 18.5
     - 626, 19.5
     - 427, 16.8
   * - I/Q buffers' current, both (mA)
     - 6.16
     - 6.92
     - 5.37
   * - feedback chain ratio at 11 GHz, as a share of 16
     - 1.00000
     - 1.00001
     - 1.00000
   * - highest input the chain divides (GHz), and its margin over half of fso at code 63
     - 26.00, 2.23
     - 20.00, 2.10
     - 32.38, 2.23

The ADC's two channels sample on the rising edge of their differential clocks, I and Q, so the rows of the
specification judge the rising edges; the iq bench prints the falling edges beside them.

The fso and sensitivity curves are ``doc/plots/divider_fso.png`` (fso against the code and against the
load-gate voltage vg at each corner) and ``doc/plots/divider_sensitivity.png`` (the divider bench's curves,
``benches/divider.tcl curves``, on a clean clone of commit 5a31fa7, DIV1 extracted; fso at codes 0 and 63
equals the sign-off run's at every corner). At the trimmed code 31 at tt DIV1 divides a 300 mV differential
input from 4 GHz, the curve's lowest point, to between 24 and 28 GHz, and needs 26 mV at 16 GHz. The I/Q error with no mismatch is 0.04 to 0.08 deg on the drawn block, against 0.10 to
0.17 deg before the followers were AC-coupled; the div1 bench of the block's own configuration gives the same
order at DIV1's outputs (see "Layout").

Under mismatch (the iq bench, 20 fixed-seed samples at tt, with the oscillator driving the drawn DIV1, trimmed
and then running near 16 GHz) the trim reaches its tolerance in every sample, at codes 26 to 41. The I/Q phase
error on the rising edges is at most 1.22 deg (sample 7), against the row's 2 deg, and on the falling edges at
most 1.19 deg (sample 14). The sigma over the 20 samples of the mean I-to-Q skew is 0.60 deg on the rising
edges and 0.59 deg on the falling edges, against the aim of 0.5 deg (row iq_mismatch_sigma, in
``signoff/pending``, and its stretch row for the falling edge). The DC offset of the clock at DIV1's clock pairs
stays within 2.0 mV in every sample, where it reached 15 mV before the followers were AC-coupled.

The sign-off's seeds gave a sigma of 0.43 deg in the run of 5a31fa7. The filter devices added to the
oscillator and the bias cell since then change every mismatch draw of the same seeds: the skews of the 20
samples correlate 0.09 with those of that run, so this run is a new draw of the same I/Q path. A second draw on
the circuits of 5a31fa7 (``signoff sim signoff/pll.toml iq --corner tt --seed 2``) gave a sigma of 0.75 deg,
and over the 60 samples of the three draws the sigma on the rising edges is about 0.61 deg, against 1.14 deg
before this design. The contribution table of the I/Q skew, made on the extracted DIV1, is in
``doc/design_notes.rst`` ("I/Q error under mismatch"): the buffers' input units carry 48 % of the variance and
DIV1 44 %.

Oscillator and pump
-------------------

The oscillator's runs carry the bias cell and DIV1 at load code 32 with its DAC, DIV2, the dummy divider and
both I/Q buffers into 150 fF a side. The pump bench drives the PFD through the reference buffer and through
the converter and TSPC stage from a source at DIV4's output levels, as the chip does.

The band rows come from the sign-off run of 543868d, whose vco bench measures each band at the two ends of the
tuning window only. The slopes, the swing and the current come from the five-point sweep of the run of 4700030,
which ``benches/vco.tcl curves`` (``make tables``, ``make plots``) now makes outside the sign-off.

The unmute bench starts the oscillator from mute at the trimmed code and band 8, the band search's first
band, with the tail-base filter as the trim leaves it. DIV1's output comes within 1 % of its steady frequency
1.71, 2.67 and 1.27 ns after unmute at tt, slow and fast, against the 128 ns that the search waits before its
first count window (row unmute_start, at most half of that wait; unmute bench on commit 84d5beb, schematic,
DIV1 extracted).

.. list-table:: Oscillator and pump benches (the sign-off run, DIV1 extracted; the pump's rows from the run of 2fff8bd)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - lowest band frequency over the window (GHz; run of 543868d, 1 ps step)
     - 14.33
     - 13.71
     - 15.02
   * - highest band frequency over the window (GHz; run of 543868d, 1 ps step)
     - 17.56
     - 16.82
     - 18.35
   * - smallest adjacent band overlap (%; run of 543868d)
     - 63.1
     - 55.1
     - 69.6
   * - slope across vmid +- 0.525 V of the bands the search can select (MHz/V)
     - 308 to 358
     - 300 to 370
     - 304 to 368
   * - the same over all 16 bands (MHz/V)
     - 248 to 420
     - 212 to 370
     - 287 to 479
   * - gain at the lock points in use, held-vtune runs of the model bench (MHz/V)
     - 278 to 367
     - 291 to 368
     - 303 to 359
   * - smallest differential swing (mVpp)
     - 920
     - 825
     - 910
   * - coil Q at 16 GHz
     - 11.05
     - 11.05
     - 11.05
   * - oscillator current with its followers and their replica (mA)
     - 7.48
     - 8.09
     - 6.64
   * - reference spur at the I/Q output (dBc)
     - -67.7
     - -65.5
     - -69.5
   * - dead zone (ps)
     - 0
     - 0
     - 0
   * - pump current at vmid (uA)
     - 651
     - 579
     - 734
   * - UP/DN mismatch at vmid (%)
     - -0.83
     - -0.81
     - -0.83
   * - pump current at the window ends, share of that at vmid
     - 0.993
     - 0.992
     - 0.993
   * - phase offset at the PFD's inputs in the spur run, vtune at vmid (ps)
     - 10.7
     - 7.3
     - 11.0
   * - pump on-time in lock, the longer of UP and DN (ps)
     - 583
     - 792
     - 422
   * - charge per lead over the pump's DC current, pump sweep at vmid
     - 1.46
     - 1.67
     - 1.51
   * - pump supply current (uA)
     - 1550
     - 1378
     - 1747
   * - pump current into vtune at vmid with the feedback 900 ps ahead and 900 ps behind (uA)
     - -198.9, +195.4
     - -173.3, +201.8
     - -218.1, +209.7
   * - leads of 300 to 900 ps either way with the wrong sign or under 20 uA, of 10
     - 0
     - 0
     - 0

The tuning curves are ``doc/plots/vco_tuning.png`` (the vco bench at tt of the sign-off run, DIV1 extracted,
plotted from its tuning.csv). The vco bench's slopes are taken across a quarter of the window either side of
vmid in every band, so they are not the gain at a lock point; the rows kvco_low and kvco_high read the gain at
each lock point in use from the model bench. The oscillator's smallest swing is 883 to 927 mVpp, against 780
to 861 mVpp in the run of ce7173e, after the followers were AC-coupled into DIV1 and their current raised;
no run separates the two. No
row bounds the swing; the iq and chain benches, which the oscillator drives, meet theirs. The pump's sources
were cut by a fifth (MN5 from 160 to 128 um, MP5 from 440 to 359 um), which took the pump current at tt from
262 to 215 uA and the largest loop bandwidth at slow to 4.96 MHz. The pump is now three copies of that current
path, 651 uA at tt, with the filter scaled to match. The on-time in lock (583, 792 and 422 ps in the run of
2fff8bd, 570, 815 and 392 ps in that of f413422 before the PFD's reset and hold were split, and 654, 850 and
507 ps before the PFD's and the shifters' faster edges) stands open in the design review table (RC-1, RS-1) and
in ``signoff/pending``. The spur is met against the -45 dBc row at every corner and misses the -70 dBc aim at
tt and slow (-67.7 and -65.5 dBc, against -73.5 and -66.2 in the sign-off run); the change at tt, which came
with the faster PFD and shifters, was not analysed. The pump bench's sign sweep holds each lead from the
leading input's first edge for 14 cycles and averages the current into vtune over the last 8; the current keeps
the sign of the lead and stays above 98 uA from 300 to 900 ps either way at every corner.

Lock and tuning windows
-----------------------

lockwin watches the PFD's UP and DN outputs. A kit flip-flop samples their OR one window after it rises, and a
second flip-flop, clocked by the buffered reference, sets late at the first or second reference edge after a
pulse that outlasted the window. late then stays high until the logic asserts lockclr. The window is a chain
of kit delay gates (two dlygate4sd3 and one dlygate4sd2), so it follows the PFD's pulse over the
corners.

vtwin compares vtune with two taps of a ladder of 22 equal rhigh units on vcc, at 4/22 and 18/22 of vcc. A
PMOS pair makes the low comparison and an NMOS pair the high one. Each output is brought to 1.2 V levels by a
thick-oxide inverter on vddl and a kit inverter. The thresholds follow vcc, so they sit about 30 mV outside
the window at the slow supply and as far inside it at the fast one.

.. list-table:: Detector ports at the core
   :header-rows: 1

   * - Core port
     - Cell port
     - Direction
     - Function
   * - lockclr
     - lockwin clr
     - input
     - clears late while high
   * - late
     - lockwin late
     - output
     - a pulse outlasted the window since the last clear
   * - vlow
     - vtwin low
     - output
     - vtune is below 0.6 V
   * - vhigh
     - vtwin high
     - output
     - vtune is above vcc - 0.6 V

lockwin's ref input is the buffered reference and its up and dn inputs are the PFD's outputs. vtwin's vmid
port is not connected inside the cell.

.. list-table:: Detector benches (schematic; lockwin's rows from the run of 2fff8bd, vtwin's from the sign-off run, whose mismatch samples are a new draw since the bias cell gained a device)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - window, shorter of UP and DN (ps)
     - 770
     - 1079
     - 563
   * - longest UP or DN pulse at the 41 ps static offset (ps)
     - 516
     - 702
     - 382
   * - window less that pulse (ps)
     - 254
     - 378
     - 181
   * - largest phase error of either sign not read as late (ps)
     - 320
     - 467
     - 242
   * - late read at the static offset
     - never
     - never
     - never
   * - late held after one 1 ns phase error, and low after a clear
     - yes
     - yes
     - yes
   * - lockwin supply current at 500 MHz (uA)
     - 90
     - 81
     - 98
   * - vtwin low threshold (V)
     - 0.599
     - 0.569
     - 0.629
   * - vtwin low threshold over 5 mismatch samples (V)
     - 0.592 to 0.603
     - 0.563 to 0.573
     - 0.622 to 0.633
   * - vcc less the vtwin high threshold (V)
     - 0.600
     - 0.570
     - 0.631
   * - the same over 5 mismatch samples (V)
     - 0.592 to 0.607
     - 0.562 to 0.577
     - 0.622 to 0.638
   * - vtwin current (uA)
     - 34
     - 31
     - 42

Control logic
-------------

``doc/logic.rst`` describes the logic, its registers and its bench. In the sign-off run the self-checking
logic bench (Verilator, closing the logic's loops around the model's fitted curves of every corner at 487.5,
500 and 512.5 MHz of reference) ends with failures = 0, and the reset test in Icarus with reset_unknowns =
0. The bench replays every search of the logic through the search procedure of the benches on the counts that
the logic read, and the two agree on all 189 searches; its cases include mismatch sample 7's count table, in
which codes 0, 3 and 4 stop DIV1, and a table whose search steps onto a stopped code. A count window in which
cnt_clk gives no edge reads as a count of 0, and only a search that keeps a stopped code fails. In that bench's
per-cycle loop, whose pump is a fixed 260 uA (the chip's is 191 to 244 uA since the cut), the lock flag rises
12.7 to 14.6 us after enable at tt, 14.6 to 15.3 us at slow and 12.7 to 15.3 us at fast over the three
references, and 15.8 us in the case that passes a stopped code at fast (sign-off run). The row lock_time reads
the model bench's figure instead. The bench's tables come from ``make tables`` on the circuits of e55236f
(DIV1 extracted), their detector lines from ``make tables-windows`` on those of 71a424f; the lock times above
are those of the sign-off run named, on the tables of the commit it ran.

The logic goes through the stock OpenROAD flow scripts for ihp-sg13g2 (``make flow``, run by the command
bench flow; settings in ``flow/config.mk``, constraints in ``flow/pll_ctrl.sdc``). Yosys reads the
SystemVerilog through read_slang. clk is constrained at 128.1 MHz and cnt_clk at 200 MHz, the fastest each
reaches during the trim; inputs and outputs take 20 % of the clk period; every delay is derated by 5 %, early
and late; the crossings between the two clocks, which go through two-flop synchronisers and a handshake, are
held to one cnt_clk period of data path with no hold relation; rst_n, released through a synchroniser in each
domain, is not timed. The flow loads the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty together and
repairs setup and hold at both, with 50 ps of margin. The kit's closing settings are taken: clock tree leaves of
8 and buffers 100 um apart for Liberty's fanout limit of 8, repair after the tree with the design's own
constraints and propagated clocks (``flow/post_cts.tcl``), routing tracks on the cells' grid (0.48 um in x,
0.42 um in y), a global-routing layer adjustment of 0.3, and fill cells without decap placed before detailed
routing.

The logic's power is taken at the typical corner (1.2 V, 25 C) from the routed netlist with the flow's
extracted wiring and the activity of a locked loop: ``tb/power_tb.sv`` runs the routed gate netlist on the
kit's cell models in Icarus with clk and cnt_clk at 125 MHz, closes the loop at the preset codes, waits for
lock, and records 2,000 clk cycles in lock with late, low and high low, as in lock. OpenSTA reads that
activity for every pin (none left unannotated) and reports the power.

.. list-table:: OpenROAD flow of pll_ctrl (the flow bench of the sign-off run)
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - worst setup slack, slow and fast, 5 % derate
     - 0.985 ns
     - setup_slack, at least 0: met
   * - worst hold slack, slow and fast, 5 % derate
     - 0.113 ns
     - hold_slack, at least 0: met
   * - violations after detailed routing
     - 0
     - route_violations, at most 0: met
   * - nets with antenna violations after detailed routing
     - 0
     -
   * - standard cells (fill excluded)
     - 1,919, of which 231 flip-flops in synthesis
     -
   * - standard-cell area (fill excluded)
     - 29,315 um²
     -
   * - die area (core utilisation 37 %)
     - 99,951 um²
     -
   * - power in lock at tt, clk and cnt_clk at 125 MHz
     - 3.089 mW (1.637 mW in the flip-flops, 1.441 mW in the clock tree)
     -

The detailed router needs four iterations (768 violations in the first, 0 in the last); the flow's stages took
501 CPU-seconds in the sign-off run.

Corner crossings
----------------

``make crossings`` runs each block's shortest bench once at the four crossings of the specification's ranges:
slow_cold (ss, wcs, -40 C, both supplies low), fast_hot_low (ff, bcs, 105 C, both supplies low),
fast_wcs_cold (ff, wcs, -40 C, both supplies high) and slow_bcs_hot (ss, bcs, 105 C, both supplies
low). The table is from ``make crossings -j3`` on a copy of commit 93b11d6 with the bench library's
deck-writing step split out as committed in 564cfee; its circuits and benches are those of the sign-off run:
DIV1 extracted, every other cell on its schematic (32 runs, 2,460 to 2,716 CPU-s a crossing, beside a sign-off
run). The model bench was run as well at slow_bcs_hot, where the pump's charge per lead is highest, and at
fast_hot_low (``make build/crossings/model.CROSSING.log`` on the same copy; the chain run's operating point
converged with the first option set at both).

The crossings were not run again on the circuits of the sign-off run: the AC-coupled followers, the unit
instances of the buffers and DIV1's tails, the pump's cut and the bias cell's cascode all came after them, so
the table below describes the release candidate's circuits, not this release's.

.. list-table:: Crossing runs (make crossings, DIV1 extracted; model rows from the model)
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - fast_wcs_cold
     - slow_bcs_hot
   * - band range over the window (GHz)
     - 13.73 to 16.92
     - 14.99 to 18.16
     - 13.69 to 17.04
     - 15.04 to 18.11
   * - smallest band overlap (%)
     - 55.7
     - 67.6
     - 59.6
     - 65.6
   * - gain at vmid of the selectable bands (MHz/V)
     - 312 to 369
     - 307 to 366
     - 318 to 383
     - 287 to 342
   * - smallest oscillator swing (mVpp)
     - 570
     - 1077
     - 595
     - 1087
   * - DIV1 trimmed code, fso at code 0 and 63 (GHz)
     - 39, 9.08, 20.54
     - 33, 3.40, 24.34
     - 39, 8.12, 20.94
     - 24, 9.12, 21.60
   * - DIV1 divided input range at the trimmed code (GHz)
     - 6.00 to 24.38
     - 6.00 to 25.92
     - 6.00 to 24.35
     - 6.00 to 25.59
   * - I/Q phase error at 8 GHz, no mismatch (deg)
     - 0.110
     - 0.149
     - 0.122
     - 0.146
   * - feedback chain: highest input divided, over half of fso at code 63 (rerun, see below)
     - 12.12 GHz, 1.181
     - 34.62 GHz, 2.85
     - 30.88 GHz, 2.95
     - 22.25 GHz, 2.06
   * - reference spur (dBc)
     - -67.1
     - -60.9
     - -68.2
     - -58.5
   * - pump current (uA) and charge per lead (uA)
     - 241, 244
     - 284, 417
     - 245, 280
     - 282, 540
   * - pump current at the window ends, share of that at vmid
     - 0.982
     - 0.984
     - 0.985
     - 0.982
   * - lockwin window less the lock pulse (ps), largest error not read as late (ps)
     - 144, 217
     - 332, 405
     - 162, 227
     - 346, 442
   * - lockwin window (ps) and current (uA)
     - 894, 77.1
     - 832, 88.8
     - 573, 96.2
     - 1098, 78.3
   * - vtwin thresholds, low and vcc less high (V)
     - 0.568, 0.571
     - 0.569, 0.570
     - 0.628, 0.631
     - 0.569, 0.570
   * - loop bandwidth (MHz) and smallest phase margin (deg), model
     - not run
     - 4.64 to 5.46, 57.9
     - not run
     - 4.73 to 5.55, 56.7
   * - jitter (ps) and lock time (us), model
     - not run
     - 0.270, 15.15
     - not run
     - 0.308, 15.17
   * - distance of the lock points from the window ends (V), model
     - not run
     - 0.745
     - not run
     - 0.681

The first run missed one row. At slow_cold the chain bench reported 11.0 GHz, the last passing step of a
bisection in 1.5 GHz steps, a margin of 1.071 against the chain_margin row's 1.1. The converter was the limit
there ("Feedback chain" in the design notes). Its tail resistor and threshold inverter were changed, the bias
cell's XQ5 got a collector diode (see "Safe operating area"), and the chain bench now bisects in 0.375 GHz
steps. The chain and pump benches were then rerun at the four crossings on the circuits of commit ce7173e
(``make -k build/crossings/BENCH.CROSSING.log``, 8 runs), and the bias bench at slow_cold and fast_hot_low.
The chain row of the table is from that rerun. The pump's figures moved by under 1 % (spur within 0.05 dB,
pump current within 1 uA, charge per lead within 2 uA), and the bias bench printed the same figures as before.
Every row of the specification that these benches print is met at the four crossings. The other rows of the
table were not rerun on the changed converter and bias cell. The oscillator's smallest swing falls to 570 and
595 mVpp at the two cold crossings (780 to 861 mVpp at the sign-off corners); no row holds it, and DIV1 still divides and trims
there with the I/Q error under 0.13 deg.

Layout
------

DIV1 is drawn, and its layout is the one both sign-off configurations judge: DRC with the kit's KLayout deck,
LVS against ``cells/div2iq.sch`` and extraction with capacitance only run on every sign-off run, and every
bench that uses DIV1 simulates the extracted netlist. ``make layout`` builds the GDS from the kit's npn13G2
cell and the kit's PCells for the sg13_hv loads and the rppd resistors, placed and wired by a Magic script
(``layout/div2iq.tcl``).

The block measures 121.1 um by 77.3 um, 9,369 um2 (``div2iq.area_um2`` of the sign-off run). The master
latch is on the left and the slave latch on the right, mirror images about the vertical centre line, so the I
and Q outputs see the same wiring. Each latch is drawn in rows from the top: the two loads, the switching quad
(data and latch pairs common centroid in one row), the clock pairs over their emitter resistors (common
centroid, since they carry most of the skew in DIV1's contribution table), the tails (interleaved) and the
tail resistors. Every device stub runs straight to horizontal Metal4 tracks between the rows; the four output
tracks run the full width between vcc shields, so each output has the same neighbours, and each reaches its
pin on a Metal5 strap of one length. ``doc/plots/div2iq_layout.png`` (``make layout-plot``, commit 5a31fa7)
shows it; ``doc/design_notes.rst`` ("Layout of DIV1") gives the rows, the extracted wiring and the failures
met.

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

In the sign-off run of ``signoff/div2iq.toml`` the kit's DRC deck finds no violation and LVS matches 80
devices and 10 ports (68 before DIV1's tails were drawn in the schematic as the twelve units a side that the
layout draws). Its div1 bench drives the drawn DIV1, at its trimmed code, from the oscillator cell
itself at that corner (the oscillator deck of the vco bench, so the same swing, edges, common mode and source
impedance), into its real loads (DIV2, the dummy divider and both I/Q buffers into 150 fF a side), with no
mismatch; the I/Q error at DIV1's outputs is:

.. list-table:: div1 bench (the sign-off run of signoff/div2iq.toml, DIV1 extracted)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - trimmed code
     - 33
     - 47
     - 15
   * - I/Q phase error at DIV1's outputs (deg; row iq_layout, at most 0.5)
     - 0.050
     - 0.038
     - 0.065

The extracted outputs carry about 46 fF of wiring each, nine times the 5 fF that the schematic estimated. The
loads' fingers (5 um instead of 4), the tail current (8.8 mA at tt instead of 6.0) and the load DAC's range
were changed so that the top code still reaches 18.2 GHz at slow; ``doc/design_notes.rst`` gives the attempts.
The planted layout fault (``tests/faults/layout_output_via_missing.patch``, the via from each output strap to
its base bus left out) fails LVS in the faults check.

Block currents, power and area
------------------------------

.. list-table:: Supply current and power at tt (block benches of the sign-off run; the chain and loop benches of the run of f413422; DIV1 extracted; the logic from its flow)
   :header-rows: 1

   * - Block
     - Supply
     - Current (mA)
     - Power (mW)
     - Budget (mA)
   * - oscillator with its output followers and their replica
     - vcc
     - 7.48
     - 24.68
     - 7
   * - DIV1 (div2iq)
     - vcc
     - 8.80
     - 29.04
     - 6
   * - load DAC
     - vcc
     - 0.27
     - 0.89
     - 0.2
   * - I/Q buffers, two
     - vcc
     - 6.16
     - 20.34
     - 6
   * - DIV2, DIV3, DIV4, the dummy and the converter's vcc side
     - vcc
     - 7.22
     - 23.82
     - 7.5
   * - converter output and TSPC stages
     - vddl
     - 0.96
     - 1.15
     - 1.5
   * - charge pump
     - vcc
     - 1.55
     - 5.12
     - 0.8
   * - whole core in the transistor loop run
     - vcc
     - 33.76
     - 111.42
     - 30
   * - whole core in the transistor loop run
     - vddl
     - 1.26
     - 1.51
     - 5
   * - control logic in lock (OpenROAD flow, routed netlist, not in the loop run)
     - vddl
     - 2.57
     - 3.09
     - 

DIV2 and the dummy divider on DIV1's Q side are cmldiv2 at 2 mA each, equal so that DIV1's I and Q outputs
see the same load, and DIV3 and DIV4 are cmldiv2_low, two latch units instead of three, which brought the
chain from 8.67 to 7.22 mA. One latch unit would save another 1 mA, but it tripled DIV4's edge jitter
("Feedback chain" in the design notes). DIV1 draws 8.80 mA against its 6 mA budget since it was drawn: the
extracted output wiring needed more tail current for the top code at slow (``doc/design_notes.rst``, "DIV1's
top code on the extracted block"). The oscillator's followers carry 2.0 mA each and their replica its own
current, for the I/Q error under mismatch, so the oscillator cell draws more than its 7 mA budget. The pump
draws 1.55 mA, over its 0.8 mA budget, since its DN reference branch carries the full pump current and the pump
is three copies of its current path for the figure of merit. With them the whole core draws 33.76 mA from vcc
against the 30 mA budget. The power row (at most 120 mW at tt) is met at 112.93 mW in the transistor loop's
run of f413422, which measures every block but the logic. The logic's power comes from its flow's report:
3.089 mW in lock at tt (2.57 mA from vddl, "Control logic" above), so the IP as a whole draws 116.02 mW at tt,
the power that the figure of merit takes (``model/power.json``), and vddl carries 3.83 mA against the 5 mA
that the plan gives it.

Area by block: DIV1 is drawn, 121.1 by 77.3 um (9,369 um², "Layout"), and the logic has 29,315 um² of
standard cells in a die of 99,951 um² (37 % utilisation) from its flow. The other blocks are schematics and
have not been drawn, so they have no area yet.

Safe operating area
-------------------

``make soa CORNER=...`` (``benches/loop.tcl soa``) runs the whole core as the loop bench builds it, at the
calibration's codes with vtune at the lock point and a quiet reference: its operating point, and 3 ns in which
the oscillator starts from the kick and the dividers run (on a 2.5 ps grid). A first ngspice run prints the
expanded listing, which gives every device's nodes. The measured run writes every node, every npn13G2 terminal
current and every MOS's channel conductance gds, so the figures are terminal voltages and currents of the
converged solution (``benches/lib/soa.tcl``). Each run writes ``soa_op.csv`` and ``soa_tran.csv`` with every
device, quantity, worst value, rating, status and note.

Every device is held to the ratings of the SG13G2 Process Specification (Rev. 1.2), not to the vce_max and
vgs_max of its model card, which are the simulator's generic warnings:

.. list-table:: Ratings the check holds
   :header-rows: 1

   * - Device
     - Quantity
     - Rating (V)
     - Process specification
   * - npn13G2
     - VCE
     - 1.4
     - 3.1, NPN13G2_BVCEO, least (target 1.6)
   * - npn13G2
     - VCB
     - 3.8
     - 3.1, NPN13G2_BVCBO, least (target 4.8)
   * - npn13G2
     - VEB
     - 1.0
     - 3.1, NPN13G2_BVEBO, least
   * - sg13_hv NMOS, L of at least 0.6 um
     - VGS, VGD, VGB in accumulation
     - 3.3
     - 2.4 HV-NMOS, "VGS at most 3.3 V"
   * - sg13_hv PMOS, L of at least 0.5 um
     - VGS, VGD, VGB in accumulation
     - 3.3
     - 2.5 HV-PMOS, "VGS at most 3.3 V"
   * - sg13_hv NMOS and PMOS
     - VDS
     - 5.3
     - 2.4 BVDSSNHV045 (W/L 10/0.45 um), 2.5 BVDSSPHV04 (10/0.4 um), least
   * - sg13_hv NMOS and PMOS
     - drain and source to bulk, reverse
     - 12
     - 2.4 BVNPWhv, 2.5 BVPNWhv
   * - sg13_lv NMOS and PMOS
     - VGS, VGD, VGB in accumulation
     - 1.65
     - 2.1, 2.2 (at 125 C)
   * - sg13_lv NMOS, PMOS
     - VDS
     - 2.0, 2.2
     - 2.1 BVDSSN013, 2.2 BVDSSP013, least

The specification rates the gate oxide by VGS. Drain and source are the same diffusion, so VGD is held to the
same figure, and VGB only in accumulation (an NMOS gate below its bulk, a PMOS gate above its well), because in
inversion the channel and not the bulk faces the gate. A drain breakdown measured at the shortest length is
taken to hold for every longer device. The specification gives no gate rating for an sg13_hv device shorter
than 0.6 um (NMOS) or 0.5 um (PMOS), so the 0.45 um devices of the level shifters, inverters, switches and
the oscillator's bank are reported as unrated with their largest gate voltage.

Every npn13G2 whose mean base current over the run is negative is flagged, since avalanche in its collector
junction then returns more holes than its base draws, and the check says whether its base node is
low-impedance. The base node's resistance is the least resistance, through resistors, the coil and MOS channels
(each at 1 / gds), to a driven node: ground, a supply, an npn13G2 emitter, or a diode-connected npn13G2 or MOS,
each counted as 0 ohm. The node is low-impedance when that resistance is at most a tenth of the device's r_pi
at the specification's least current gain (300, section 3.1) and its mean collector current, that is
300 VT / (10 IC). At most a tenth of the avalanche holes then reach the emitter junction instead of leaving
through the base, and the device holds well above BVceo, towards BVcbo. A reversed base current on a node that
is not low-impedance is an open base (``soa_op_open_bases``, ``soa_tran_open_bases`` in the check's log).

Runs: ``make soa`` at tt, slow and fast on commit e55236f (the circuits of this release's sign-off run), with
the schematic cells and DIV1 extracted, 912 devices. At every corner the whole core's operating point was
found with the first option set. On 2727e5c, with the new shifter in all sixteen places, it was found at tt and
fast only, and the PFD's reset buffer MN14 saw 1.69 and 1.79 V on its gate at tt and fast (design notes, "The
PFD's reset node and the static controls' shifter"). Not run: the DAC's end codes, vtune at the window ends,
the muted oscillator and the start-up of the whole core, so the table holds for the locked state only. The
PFD of 71a424f, with its reset and hold split, came after these runs, and ``make soa`` was not run on it. The
bias cell's own start-up is in the bias bench (below).

.. list-table:: What is over a rating in the whole core, 3 ns run (operating point in parentheses), make soa on e55236f
   :header-rows: 1

   * - Quantity and rating
     - tt
     - slow
     - fast
     - Devices and reason
   * - npn13G2 VCE over 1.4 V, base low-impedance
     - 78 devices (54), 2.511 V
     - 53 (53), 2.341 V
     - 86 (78), 2.671 V
     - Current sinks with bases on vbn, which XQ4 drives: the oscillator's follower and replica pull-down
       units (vco XQ6, XQ7 and their units, the worst, while the tank swings), the I/Q buffers' 12 tail units
       a side, the follower sinks of DIV2, DIV3, DIV4 and the dummy, the bias cell's replica XQ3 and XQ2,
       XQ11, DIV1's tail units and the converter's second followers (c2c XQ3, XQ4), whose bases sit on the
       first followers' emitters. VCB stays at or under 1.81 V, against BVcbo's 3.8 V.
   * - npn13G2 VCE over 1.4 V, base not low-impedance
     - 3 (2), 1.848 V
     - 2 (2), 1.927 V
     - 3 (3), 1.849 V
     - The oscillator's core pair (vco XQ1, XQ2): bases biased through 22 to 27 kohm of rppd to the vbb
       divider and driven at 16 GHz from the opposite tank. The oscillator's tail XQ3 (not over at slow): its
       base sits behind the mute switch.
   * - npn13G2 reversed base current, base low-impedance
     - 76 (53)
     - 47 (45)
     - 90 (54)
     - The oscillator's follower pull-down units, the buffer tails, the cmldiv2 follower sinks, the
       converter's second followers and the bias cell's replica devices; the rest are latch and buffer input
       devices, negative over the 3 ns only and forward at the operating point, at a VCB where avalanche is
       negligible: their mean carries the charging currents of a run in which the oscillator starts.
   * - npn13G2 reversed base current, base not low-impedance (open base)
     - 0 (0)
     - 0 (0)
     - 14 (2)
     - At fast, the core pair (vco XQ1, XQ2) at the operating point, -0.40 uA each, and XQ2 (-0.65 uA) and the
       tail XQ3 (-1.37 uA) over the 3 ns. The other 12 are DIV1's clock-pair units (down to -0.21 uA over the
       3 ns, forward at the operating point), whose bases reach the replica follower through the 1.9 kohm
       coupling resistors, 1.72 kohm against a bound of 1.62 kohm; they sit at a VCE of 1.00 V or less and a VCB
       of 0.37 V or less, under BVceo, so the reversed mean is charging current and not avalanche. The
       oscillator's core pair and tail are listed here and not mended.
   * - sg13_hv VGS or VGD over 3.3 V, rated length
     - 3 (0), 3.300 V
     - 0 (0)
     - 3 (3), 3.465 V
     - The bias cell's start-up pull-down MN5 (gate on enable), the tuning window comparator's MP8 and the
       oscillator's mute switch M2 (gate on the shifted mute, 0.6 um), each with the whole supply across its
       gate: equal to the rating at tt, and 5 % over it at the fast corner's 3.465 V supply.
   * - sg13_hv gate, unrated (L under the rated length)
     - 94 devices over 3.3 V (0), 3.502 V
     - 3 (0), 3.362 V
     - 188 (186), 3.638 V
     - The 0.45 um devices see up to the supply at their gates, and the oscillator's bank switches, whose
       drains and sources ride on the tank, up to 0.2 V more. The specification rates no gate voltage at this
       length; at 0.6 um (NMOS) and 0.5 um (PMOS) they would be held to 3.3 V.

Nothing else reaches a rating: sg13_hv VDS is at most 3.399, 3.230 and 3.563 V (tt, slow, fast; 5.3 V
rating), the sg13_hv junctions at most 3.63 V (12 V), every sg13_lv quantity at most 1.58 V (1.65 V gate,
2.0 V drain; the UP and DN shifters' pull-downs under their cascodes), and no npn13G2 emitter junction is
reverse-biased.

The bias cell's vbn follower XQ4 has its base on ncr, which only the replica loop holds. An NMOS cascode MN11
under its collector, with its gate one VGS of MP15 above ncr, holds XQ4 near VCE = VBE at every point of
operation and start-up, so it is never above BVceo. In the whole core XQ4 sits at 0.85, 0.68 and 0.99 V over
the 3 ns (tt, slow, fast) with a forward base current; before the cascode it sat at 2.21 V at tt
(``make soa`` on the cells of commit ce7173e). The VBE source XQ5, whose base nx the loop through MN3 holds in
the same way, keeps the diode XQ12 in its collector and stays at 1.21, 1.21 and 1.19 V with a forward base
current. The bias bench (``make sim BENCH=bias``, on the tree committed as 96be123, whose bias cell is unchanged since) starts the cell from
enable rising with vcc up and from vcc ramping over 1 us with enable on it:

.. list-table:: XQ4 and the bias outputs in the bias bench (the cell and bench of commit ce7173e in parentheses)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - XQ4 VCE at the operating point (V)
     - 0.819
     - 0.645
     - 0.957
   * - largest XQ4 VCE, start-up from enable / from vcc (V)
     - 1.061 / 0.819
     - 0.966 / 0.689
     - 1.180 / 0.957
   * - largest XQ4 VCE while its base current is reversed, from enable / from vcc (V)
     - 0.137 / 0.150
     - 0.112 / 0.125
     - 0.185 / 0.172
   * - settling of vbn and vmid to 5 mV and iref to 1 %, from enable / from the start of the vcc ramp (us)
     - 0.14 / 1.00
     - 0.16 / 1.01
     - 0.13 / 1.00
   * - vbn (V)
     - 1.095 (1.095)
     - 1.109 (1.107)
     - 1.082 (1.085)
   * - unit tail current (uA)
     - 251.9 (252.1)
     - 284.2 (282.9)
     - 218.8 (221.0)
   * - iref (uA)
     - 48.33 (48.33)
     - 43.08 (43.08)
     - 54.35 (54.35)
   * - vmid (V)
     - 1.649 (1.649)
     - 1.565 (1.565)
     - 1.731 (1.731)

Both start-ups end at the operating point's vbn, iref and vmid. The unit tail current moves by 0.5 to 1 % at
slow and fast because XQ4's base no longer returns avalanche current to the replica; the replica's feed MP3
was raised by 2 % to hold it at tt.

CPU time
--------

Each bench prints its CPU seconds (user and system time of its ngspice runs, and of the tools that the logic
and flow benches run), and ``make cpu-table`` sums them over a whole run, fault reruns included. The table
below is that sum for the synthesiser's configuration in the ``.ci/run`` made on a clean clone of 2fff8bd,
alone on the machine (80.6 minutes of wall time; the drawn divider's configuration beside it took 905 more
CPU-seconds). User time grows with the machine's load: signoff keeps eight bench jobs going and several
benches run up to four decks each. The flow runs once, its row of the logic's power judged at tt alone.

.. list-table:: CPU seconds of the run of 2fff8bd
   :header-rows: 1

   * - Group
     - Bench
     - tt
     - slow
     - fast
     - Total
   * - fault lockwin_window_short
     - lockwin
     - 21
     - 20
     - 27
     - 68
   * - fault logic_trim_compare
     - logic
     - 17
     -
     -
     - 17
   * - fault lpf_resistor_narrow
     - dynamics
     -
     - 601
     -
     - 601
   * - sign-off
     - chain
     - 175
     - 200
     - 222
     - 597
   * - sign-off
     - divider
     - 346
     - 690
     - 624
     - 1659
   * - sign-off
     - dynamics
     -
     - 759
     -
     - 759
   * - sign-off
     - flow
     - 598
     -
     -
     - 598
   * - sign-off
     - iq
     - 4073
     - 451
     - 288
     - 4811
   * - sign-off
     - lockwin
     - 76
     - 84
     - 74
     - 234
   * - sign-off
     - logic
     - 17
     -
     -
     - 17
   * - sign-off
     - loop
     - 3262
     - 3252
     - 3542
     - 10055
   * - sign-off
     - model
     - 2259
     - 2361
     - 3085
     - 7705
   * - sign-off
     - pump
     - 705
     - 701
     - 718
     - 2124
   * - sign-off
     - unmute
     - 297
     - 324
     - 538
     - 1159
   * - sign-off
     - vco
     - 618
     - 727
     - 1101
     - 2446
   * - sign-off
     - vtwin
     - 27
     - 30
     - 28
     - 84

Sum: 32934 CPU-seconds, 548.9 CPU-minutes.

The drawn divider's configuration took 905 CPU-seconds more, so the whole run came to 33,839 CPU-seconds, 564
CPU-minutes, against 273 in the run of f413422 and the 240 that the project holds it to. The benches whose
circuits and runs are unchanged since f413422 took about twice their CPU-seconds of that run (iq 4,811
against 2,336, vco 2,446 against 1,159, divider 1,659 against 823), so this machine ran them at about half the
speed. The rows added with the PFD's range account for 5,324 CPU-seconds: the pump bench's sign sweep (1,359)
and the loop bench's two settling runs from 750 ps either way (3,965). ``.ci/run`` took 80.6 minutes of wall
time (spec group 72.3 minutes, fault group 7.2), against 40.5 minutes in the run of f413422 and the
specification's 30-minute aim. The spec group ends with the loop and model benches, which signoff starts after
the rows that the specification names first (vco, divider, the 20 iq samples). ``signoff/pending`` lists the
aim (ci_time), and "Sign-off run time" in the design notes gives the analysis.
