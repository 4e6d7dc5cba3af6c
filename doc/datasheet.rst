Datasheet
=========

melody-quad is a 16 GHz integer-N synthesiser on IHP SG13G2 for a two-way interleaved ADC. Every figure below
was simulated on the schematics, with the kit's estimated wire loads (cap_cpara) and the junction areas that
the kit's MOS models take from the device sizes. No layout is drawn yet, so no figure comes from an extracted
netlist, and the phase-domain model is not built, so none comes from a model. The run that made each figure
is named beside it. Corners are those of the sign-off configuration: tt (27 C, 3.3 V and 1.2 V), slow (ss with
wcs passives, 105 C, 3.135 V and 1.14 V) and fast (ff with bcs passives, -40 C, 3.465 V and 1.26 V).

Loop
----

The loop is closed by the two-run method, because one transistor run of the whole core over 0.6 us would take
about 2.5 CPU-hours a corner. The settling run simulates the bias, level shifters, PFD, pump and filter as
transistors, with a behavioural oscillator and divide-by-32 fitted to the oscillator's transistor runs of the
chosen band at that corner. The transistor run simulates the whole core as transistors for ten reference
cycles, from the codes the calibration chose.

.. list-table:: Loop bench (sign-off run of this release by .ci/run, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - DIV1 trim code
     - 39
     - 59
     - 14
     - calibration, shared trim deck
   * - band code
     - 8
     - 11
     - 4
     - calibration, oscillator deck
   * - oscillator gain of the chosen band (MHz/V)
     - 324
     - 290
     - 348
     - oscillator deck
   * - initial phase error (ps)
     - 113.8
     - 107.4
     - 115.2
     - settling run
   * - lock_ps, largest error over the last 20 cycles
     - 34.4
     - 33.9
     - 29.2
     - settling run
   * - settle_ps, peak-to-peak over the last 20 cycles
     - 0.14
     - 0.21
     - 0.05
     - settling run
   * - oscillator cycles in a feedback cycle
     - 32 to 32
     - 32 to 32
     - 32 to 32
     - transistor run
   * - vtune rise over the first three cycles, reference 100 ps ahead (mV)
     - 16.3
     - 178.7
     - 349.3
     - transistor run
   * - power from both supplies (mW)
     - 96.6
     - 100.4
     - 92.0
     - transistor run

The lock error settles to a static offset of about 30 to 35 ps, from the pump's charge injection and the
level shifters' widened pulses. It lies inside the 50 ps row, and no row holds it tighter.

Blocks
------

.. list-table:: Block benches (sign-off run of this release by .ci/run, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - lowest band frequency over the window (GHz)
     - 14.50
     - 13.87
     - 15.20
   * - highest band frequency over the window (GHz)
     - 17.87
     - 17.14
     - 18.67
   * - smallest adjacent band overlap (%)
     - 61.8
     - 54.2
     - 68.7
   * - gain range of the selectable bands at vmid (MHz/V)
     - 270 to 323
     - 274 to 322
     - 266 to 319
   * - coil Q at 16 GHz
     - 11.05
     - 11.05
     - 11.05
   * - DIV1 lowest divided input at 300 mV, worst of the trimmed code and its neighbours (GHz)
     - 6.00 (search floor)
     - 6.00 (search floor)
     - 6.00 (search floor)
   * - DIV1 highest divided input, same (GHz)
     - 32.97
     - 25.82
     - 40.00 (search ceiling)
   * - I/Q phase error at 8 GHz into 150 fF, no mismatch (deg)
     - 0.032
     - 0.018
     - 0.018
   * - reference spur at the I/Q output (dBc)
     - -64.7
     - -62.6
     - -64.9
   * - dead zone (ps)
     - 0
     - 0
     - 0
   * - pump current at vmid (uA)
     - 292
     - 260
     - 330
   * - pump current at the window ends, share of that at vmid
     - 0.985
     - 0.982
     - 0.987
   * - feedback chain ratio at 11 GHz, as a share of 16
     - 1.00000
     - 1.00001
     - 1.00000

The I/Q phase error under mismatch (20 fixed seeds at tt) is 8.45 degrees at worst over 20 seeds, with 6 over 2 degrees, against the 2 degree row. DIV1's latch
mismatch dominates it, so this row stands open in the pending list.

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

.. list-table:: Detector benches (lockwin and vtwin benches run by signoff sim, schematic)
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

The lockwin bench takes 66 to 88 CPU-seconds a corner and the vtwin bench about 4 CPU-seconds a run.

Block currents
--------------

.. list-table:: Supply current at tt (block benches and the loop bench of the sign-off run by .ci/run, schematic)
   :header-rows: 1

   * - Block
     - Supply
     - Current (mA)
     - Budget (mA)
   * - oscillator with its output followers
     - vcc
     - 5.63
     - 7
   * - DIV1 (div2iq)
     - vcc
     - 6.01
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
     - 0.49
     - 0.8
   * - whole core in the transistor loop run
     - vcc
     - 29.14
     - 30
   * - whole core in the transistor loop run
     - vddl
     - 0.39
     - 5

The four cmldiv2 instances are one cell at 2 mA, so DIV3 and DIV4 draw 1 mA more than planned. The logic's
power is not included, because it comes from the logic's flow, which has not been run.

CPU time
--------

.. list-table:: CPU seconds of each bench (sign-off run of this release by .ci/run)
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - vco
     - 134
     - 145
     - 164
   * - divider
     - 328
     - 388
     - 360
   * - chain
     - 140
     - 160
     - 179
   * - iq, a sample
     - 61
     - 69
     - 68
   * - pump
     - 96
     - 96
     - 131
   * - loop
     - 1322
     - 1415
     - 1568
