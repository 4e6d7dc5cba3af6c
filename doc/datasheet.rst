Datasheet
=========

melody-quad is a 16 GHz integer-N synthesiser on IHP SG13G2 for a two-way interleaved ADC: a 500 MHz
reference, N = 32, and 8 GHz I and Q clocks from a CML divide-by-2 (DIV1) whose self-oscillation frequency is
tuned through the gate voltage of its PMOS loads by a 6-bit load DAC.

Every circuit figure below was simulated on the schematics, with the kit's estimated wire loads (cap_cpara)
and the junction areas that the kit's MOS models take from the device sizes. No layout is drawn yet, so no
figure comes from an extracted netlist. The loop's bandwidth, phase margin, jitter and lock time come from the
phase-domain model (``doc/model.rst``), whose parameters the model bench measures on the schematics at the
same corner; those figures are marked "model". Corners are those of the sign-off configuration: tt (27 C,
3.3 V and 1.2 V), slow (ss with wcs passives, 105 C, 3.135 V and 1.14 V) and fast (ff with bcs passives,
-40 C, 3.465 V and 1.26 V).

"The sign-off run" below is ``.ci/run`` on a clean clone of commit 6d374ac (``signoff run
signoff/pll.toml``, whole), the last commit that changed a circuit, bench or model. The run of the commit
before it, dcc8459, printed the same figures for every bench but the loop at fast, where that commit's bench
failed to find the whole core's operating point (see "Loop bench at fast: the whole core's operating point" in
``doc/design_notes.rst``).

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
with vtune 20 mV above the lock point and the reference 100 ps ahead.

The transistor run simulates the whole core for ten reference cycles from the codes of the calibration, with
vtune at the lock point. The feedback chain starts by self-oscillation and its first cycle is irregular, so
the reference has one edge on the first feedback edge, which leaves the pump's charge near zero, and its
next edge 100 ps ahead of the second. The vtune rise over the first three measured cycles is compared with
the rise that three charges of Icp times the measured lead give on the filter's R, C1 and C2, read at the
same times. The model's step response, with the detector gain that this run measures, is compared with the
settling run over the whole run (model_error_pct).

.. list-table:: Loop bench (the sign-off run, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - DIV1 trim code
     - 35
     - 51
     - 16
     - calibration, shared trim deck
   * - band code
     - 9
     - 12
     - 5
     - calibration, oscillator deck
   * - lock point (V)
     - 1.618
     - 1.810
     - 1.612
     - tuning curve of the chosen band
   * - oscillator gain at the lock point (MHz/V)
     - 349
     - 314
     - 317
     - tuning curve of the chosen band
   * - pump current at the lock point (uA)
     - 262.2
     - 233.4
     - 295.4
     - pump operating point
   * - initial phase error (ps)
     - 99.8
     - 99.7
     - 99.8
     - settling run
   * - lock_ps, largest error over the last 20 cycles
     - 8.98
     - 12.87
     - 14.13
     - settling run
   * - settle_ps, peak-to-peak over the last 20 cycles
     - 2.37
     - 2.97
     - 1.74
     - settling run
   * - oscillator cycles in a feedback cycle
     - 32 to 32
     - 32 to 32
     - 32 to 32
     - transistor run
   * - vtune at the first measured reference edge (V)
     - 1.616
     - 1.799
     - 1.609
     - transistor run
   * - vtune rise over the first three cycles (mV)
     - 47.6
     - 65.4
     - 51.1
     - transistor run
   * - the same, predicted from Icp and the measured lead (mV)
     - 47.4
     - 40.5
     - 55.2
     - transistor run and filter values
   * - ratio of the two
     - 1.00
     - 1.62
     - 0.93
     - transistor run
   * - detector gain, charge per lead (uA)
     - 263
     - 377
     - 274
     - transistor run
   * - model error on the phase step, share of the step (%)
     - 6.56
     - 12.87
     - 9.31
     - model against settling run
   * - power from both supplies (mW)
     - 96.69
     - 100.41
     - 92.10
     - transistor run

The lock transient at tt is ``doc/plots/lock_transient.png`` (``make plots``, settling run, schematic).

The whole core on transistors over 0.6 us (``make loop-full``) has not been run on this release, whose pump
was cut to 262 uA after the last such run; ``signoff/pending`` lists it. The last runs on record, on an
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
delays at each corner, and runs ``model/pll_model.py`` on them. The detector gain is the measured charge per
lead, which is 1.2 to 1.7 times the DC current because the level shifters stretch the UP/DN width difference
(``doc/design_notes.rst``, "Detector gain and the shifters at slow").

.. list-table:: Model bench (the sign-off run, model with parameters from the schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - loop bandwidth over the bands in use (MHz)
     - 3.51 to 4.52
     - 4.82 to 5.62
     - 3.69 to 4.17
   * - closed-loop 3 dB bandwidth (MHz)
     - 5.58 to 7.42
     - 8.22 to 9.71
     - 5.75 to 6.58
   * - smallest phase margin (deg)
     - 58.5
     - 53.5
     - 58.7
   * - random jitter at the I/Q output, 10 kHz to 100 MHz (ps)
     - 0.304
     - 0.349
     - 0.240
   * - of which the pump (fs)
     - 261
     - 277
     - 197
   * - of which the oscillator (fs)
     - 102
     - 95
     - 110
   * - of which the feedback chain (fs)
     - 85
     - 130
     - 67
   * - of which the PFD (fs)
     - 75
     - 132
     - 43
   * - of which the filter resistor, reference, shifters and output buffers (fs)
     - 24, 14, 10, 6
     - 24, 26, 20, 6
     - 19, 9, 6, 5
   * - pump DC current and charge per lead (uA)
     - 262, 320
     - 233, 391
     - 296, 357
   * - filter R (kohm), C1 and C2 (pF), fitted
     - 9.02, 17.7, 1.27
     - 10.08, 19.5, 1.38
     - 8.05, 15.95, 1.16
   * - oscillator gain over the bands in use (MHz/V)
     - 259 to 343
     - 279 to 334
     - 268 to 308
   * - distance of every lock point from the window ends (V)
     - 0.76
     - 0.65
     - 0.95
   * - enable to lock flag, both calibrations included (us)
     - 15.22
     - 15.19
     - 15.15
   * - CPU seconds
     - 516
     - 522
     - 690

The phase noise by source at tt is ``doc/plots/phase_noise.png`` (``make plots``, model).

Divider and I/Q
---------------

.. list-table:: Divider, iq and chain benches (the sign-off run, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - DIV1 trimmed code
     - 35
     - 51
     - 16
   * - fso at the trimmed code (GHz)
     - 16.00
     - 16.00
     - 16.00
   * - fso at code 0 and at code 63 (GHz)
     - 5.52, 23.45
     - 2.94, 18.52
     - 11.48, 30.73
   * - lowest divided input at 300 mV, trimmed code and its neighbours (GHz)
     - 6.00 (search floor)
     - 6.00 (search floor)
     - 6.00 (search floor)
   * - highest divided input, same (GHz)
     - 29.27
     - 23.75
     - 36.64
   * - DIV1 current and load DAC current (mA)
     - 6.00, 0.25
     - 6.74, 0.22
     - 5.27, 0.28
   * - I/Q phase error at 8 GHz into 150 fF, oscillator driving DIV1, no mismatch (deg)
     - 0.004
     - 0.017
     - 0.012
   * - the same at DIV1's outputs (deg)
     - 0.012
     - 0.022
     - 0.010
   * - I/Q buffer output swing (mV) and edge (mV/ps)
     - 543, 18.3
     - 636, 18.7
     - 446, 16.6
   * - feedback chain ratio at 11 GHz, as a share of 16
     - 1.00000
     - 1.00001
     - 1.00000
   * - highest input the chain divides (GHz), and its margin over half of fso at code 63
     - 24.5, 2.09
     - 18.5, 2.00
     - 33.5, 2.18

The fso and sensitivity curves are ``doc/plots/divider_fso.png`` (fso against the code and against the
load-gate voltage vg at each corner) and ``doc/plots/divider_sensitivity.png`` (``make plots``, schematic).

Under mismatch (the iq bench, 20 fixed-seed samples at tt, with the oscillator driving DIV1, trimmed and then
running near 16 GHz) the trim reaches its tolerance in every sample, at codes 27 to 49. The I/Q phase error is
0.11 to 2.70 deg; three samples are over the 2 deg row (sample 10 at 2.70, sample 2 at 2.55, sample 13 at
2.32 deg), so iq_mismatch stands open in ``signoff/pending`` with its three recorded attempts. The
contribution table of DIV1's matched units is in ``doc/design_notes.rst``.

Oscillator and pump
-------------------

The oscillator's runs carry the bias cell and DIV1 at load code 32 with its DAC, DIV2, the dummy divider and
both I/Q buffers into 150 fF a side. The pump bench drives the PFD through the reference buffer and through
the converter and TSPC stage from a source at DIV4's output levels, as the chip does.

.. list-table:: Oscillator and pump benches (the sign-off run, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - lowest band frequency over the window (GHz)
     - 14.34
     - 13.72
     - 15.03
   * - highest band frequency over the window (GHz)
     - 17.60
     - 16.86
     - 18.39
   * - smallest adjacent band overlap (%)
     - 62.8
     - 55.1
     - 69.3
   * - gain at vmid of the bands the search can select (MHz/V)
     - 298 to 359
     - 302 to 357
     - 301 to 353
   * - gain at the lock points (MHz/V)
     - 247 to 423
     - 212 to 372
     - 284 to 482
   * - smallest differential swing (mVpp)
     - 1049
     - 992
     - 1027
   * - coil Q at 16 GHz
     - 11.05
     - 11.05
     - 11.05
   * - oscillator current (mA)
     - 5.67
     - 6.24
     - 5.02
   * - reference spur at the I/Q output (dBc)
     - -64.4
     - -62.8
     - -64.7
   * - dead zone (ps)
     - 0
     - 0
     - 0
   * - pump current at vmid (uA)
     - 262
     - 233
     - 296
   * - UP/DN mismatch at vmid (%)
     - 0.62
     - 0.49
     - 0.64
   * - pump current at the window ends, share of that at vmid
     - 0.984
     - 0.983
     - 0.985
   * - zero-charge offset at the PFD's inputs, vtune at vmid (ps)
     - 9.0
     - -12.9
     - 14.2
   * - pump on-time in lock, the longer of UP and DN (ps)
     - 689
     - 944
     - 526

The tuning curves are ``doc/plots/vco_tuning.png`` (``make plots``, schematic).

Lock and tuning windows
-----------------------

lockwin watches the PFD's UP and DN outputs. A kit flip-flop samples their OR one window after it rises, and a
second flip-flop, clocked by the buffered reference, sets late at the first or second reference edge after a
pulse that outlasted the window. late then stays high until the logic asserts lockclr. The window is a chain
of kit delay gates (two dlygate4sd3 and one dlygate4sd2), so it follows the PFD's reset delay over the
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

.. list-table:: Detector benches (the sign-off run, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - window, shorter of UP and DN (ps)
     - 782
     - 1104
     - 570
   * - longest UP or DN pulse at the 41 ps static offset (ps)
     - 549
     - 763
     - 405
   * - window less that pulse (ps)
     - 233
     - 341
     - 165
   * - largest phase error of either sign not read as late (ps)
     - 307
     - 417
     - 230
   * - late read at the static offset
     - never
     - never
     - never
   * - late held after one 1 ns phase error, and low after a clear
     - yes
     - yes
     - yes
   * - lockwin supply current at 500 MHz (uA)
     - 87
     - 79
     - 95
   * - vtwin low threshold (V)
     - 0.599
     - 0.569
     - 0.629
   * - vtwin low threshold over 5 mismatch samples (V)
     - 0.591 to 0.601
     - 0.561 to 0.571
     - 0.621 to 0.631
   * - vcc less the vtwin high threshold (V)
     - 0.600
     - 0.570
     - 0.631
   * - the same over 5 mismatch samples (V)
     - 0.594 to 0.608
     - 0.565 to 0.577
     - 0.624 to 0.638
   * - vtwin current (uA)
     - 34
     - 31
     - 42

Control logic
-------------

``doc/logic.rst`` describes the logic, its registers and its bench. In the sign-off run the self-checking
logic bench (Verilator, closing the logic's loops around the model's fitted curves of every corner at 487.5,
500 and 512.5 MHz of reference) ends with failures = 0, and the reset test in Icarus with reset_unknowns =
0. In that bench's per-cycle loop (260 uA pump) the lock flag rises 12.4 to 15.3 us after enable at tt, 14.6
to 15.3 us at slow and 14.6 to 15.3 us at fast (``make sim BENCH=logic`` of commit dcc8459). The logic has
not been taken through the OpenROAD flow yet, so its area, timing and power are not known.

Corner crossings
----------------

``make crossings`` runs each block's shortest bench once at the four crossings of the specification's ranges:
slow_cold (ss, wcs, -40 C, both supplies low), fast_hot_low (ff, bcs, 105 C, both supplies low),
fast_wcs_cold (ff, wcs, -40 C, both supplies high) and slow_bcs_hot (ss, bcs, 105 C, both supplies
low). The table is from ``make crossings -j3`` of
commit 6d374ac (schematic). The model bench was run as well at slow_bcs_hot, where the pump's charge per lead
is highest, and at fast_hot_low (``make build/crossings/model.CROSSING.log``, fast_hot_low on the following
commit).

.. list-table:: Crossing runs (make crossings of commit 6d374ac, schematic; model rows from the model)
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - fast_wcs_cold
     - slow_bcs_hot
   * - band range over the window (GHz)
     - 13.75 to 16.95
     - 15.02 to 18.20
     - 13.71 to 17.07
     - 15.06 to 18.15
   * - smallest band overlap (%)
     - 55.8
     - 67.9
     - 59.7
     - 65.9
   * - gain at vmid of the selectable bands (MHz/V)
     - 315 to 372
     - 307 to 370
     - 320 to 386
     - 287 to 344
   * - DIV1 trimmed code, fso at code 0 and 63 (GHz)
     - 40, 8.09, 21.16
     - 34, 3.35, 25.75
     - 40, 7.37, 21.55
     - 26, 7.35, 24.75
   * - DIV1 divided input range at the trimmed code (GHz)
     - 6.00 to 27.17
     - 6.00 to 30.40
     - 6.00 to 27.17
     - 6.00 to 30.29
   * - I/Q phase error at 8 GHz, no mismatch (deg)
     - 0.014
     - 0.018
     - 0.018
     - 0.005
   * - feedback chain: highest input divided, over half of fso at code 63
     - 11.0 GHz, 1.040
     - 33.5 GHz, 2.60
     - 30.5 GHz, 2.83
     - 21.5 GHz, 1.74
   * - reference spur (dBc)
     - -67.1
     - -60.8
     - -68.1
     - -58.4
   * - pump current (uA) and charge per lead (uA)
     - 241, 244
     - 284, 417
     - 245, 281
     - 282, 540
   * - pump current at the window ends, share of that at vmid
     - 0.982
     - 0.984
     - 0.985
     - 0.982
   * - lockwin window less the lock pulse (ps), largest error not read as late (ps)
     - 144, 217
     - 332, 405
     - 163, 227
     - 346, 442
   * - vtwin thresholds, low and vcc less high (V)
     - 0.568, 0.571
     - 0.569, 0.570
     - 0.628, 0.631
     - 0.569, 0.570
   * - loop bandwidth (MHz) and smallest phase margin (deg), model
     - not run
     - 4.65 to 5.37, 58.0
     - not run
     - 4.79 to 5.36, 57.1
   * - jitter (ps) and lock time (us), model
     - not run
     - 0.268, 15.17
     - not run
     - 0.305, 15.16

Every row of the specification that these benches print is met at the four crossings but one. At slow_cold the
feedback chain divides 11.0 GHz, the last passing step of the chain bench's bisection, against 10.58 GHz from
DIV1 at code 63, a margin of 1.040 against the chain_margin row's 1.1 (an earlier run with the bisection taken
to 7 steps found 11.38 GHz, 1.075). The chain still divides every fso that the DAC reaches there. It stands in
``signoff/pending`` (crossing_chain_margin). At fast_hot_low the model bench of commit 6d374ac stopped when
the operating point of its chain run was not found (``Transient op failed``). The bench now falls back to gmin
stepping from the start and then to 1 Tohm shunts, as the loop bench does for the whole core, and the figures in
the table come from that rerun (the fallback took the second option set). Its figures at tt, slow and fast are
unchanged (``signoff sim``, same figures as the sign-off run). The crossings are to be repeated on the drawn
divider.

Layout
------

DIV1 is the only block drawn. ``make layout`` builds it from the kit's npn13G2 cell and the kit's PCells for
the sg13_hv loads and rppd resistors, and places and wires them with a Magic script. The block measures
121.1 um by 76.3 um (9,248 um2), with the master and slave latches mirrored about its vertical centre line
(``doc/plots/div2iq_layout.png``). ``doc/design_notes.rst`` ("Layout of DIV1") gives the floorplan, the ports
and the extracted wiring capacitance. The drawn block is not yet the layout that the sign-off configurations
simulate, because its output wiring (about 44 fF a net) moves the trim to code 63 at slow. Every figure above
comes from the schematic.

Block currents
--------------

.. list-table:: Supply current at tt (block benches and the loop bench of the sign-off run, schematic)
   :header-rows: 1

   * - Block
     - Supply
     - Current (mA)
     - Budget (mA)
   * - oscillator with its output followers
     - vcc
     - 5.67
     - 7
   * - DIV1 (div2iq)
     - vcc
     - 6.00
     - 6
   * - load DAC
     - vcc
     - 0.25
     - 0.2
   * - I/Q buffers, two
     - vcc
     - 6.12
     - 6
   * - DIV2, DIV3, DIV4, the dummy and the converter's vcc side
     - vcc
     - 8.68
     - 7.5
   * - converter output and TSPC stages
     - vddl
     - 0.22
     - 1.5
   * - charge pump
     - vcc
     - 0.47
     - 0.8
   * - whole core in the transistor loop run
     - vcc
     - 29.13
     - 30
   * - whole core in the transistor loop run
     - vddl
     - 0.48
     - 5

The four cmldiv2 instances are one cell at 2 mA, so DIV3 and DIV4 draw 1 mA more than planned. The logic's
power is not included, because it comes from the logic's flow, which has not been run.

CPU time
--------

Each bench prints its CPU seconds (user and system time of its ngspice runs). The figures below come from runs
that had the machine to themselves. The sign-off run of 6d374ac shared the cores with the crossing runs and
``make plots``, so its benches took 14,293 CPU-seconds in all, about a quarter more.

.. list-table:: CPU seconds of each bench (sign-off run of dcc8459; loop at fast from signoff sim of 6d374ac)
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - vco
     - 589
     - 655
     - 1034
   * - divider
     - 297
     - 311
     - 358
   * - chain
     - 83
     - 99
     - 101
   * - iq, nominal
     - 78
     - 109
     - 137
   * - iq, 20 mismatch samples at tt
     - 1619
     -
     -
   * - pump
     - 113
     - 111
     - 127
   * - lockwin
     - 76
     - 70
     - 69
   * - vtwin, nominal and 5 samples
     - 21
     - 23
     - 20
   * - model
     - 516
     - 522
     - 690
   * - loop
     - 1039
     - 1123
     - 1207

The benches of ``signoff/pll.toml`` took 9,992 CPU-seconds without the loop at fast. The three faults'
reruns took 1,775 (lpf_resistor_narrow reruns the model bench at three corners, 1,715) and the div1 bench of
``signoff/div2iq.toml`` 265, so the whole run comes to about 221 CPU-minutes against the 240 that the
project holds it to. On this machine's 8 cores ``.ci/run`` took about 54 minutes of wall time, against the
30-minute aim of the specification; ``signoff/pending`` lists it (ci_time).
