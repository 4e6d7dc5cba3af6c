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
next edge 100 ps ahead of the second. The PFD's flip-flops start cleared. The vtune rise over the first three
measured cycles is compared with the rise that three charges of Icp times the measured lead give on the
filter's R, C1 and C2, read at the same times.

.. list-table:: Loop bench (signoff sim of this release at each corner, schematic)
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
   * - lock point (V)
     - 1.240
     - 1.672
     - 1.115
     - tuning curve of the chosen band
   * - oscillator gain at the lock point (MHz/V)
     - 251
     - 336
     - 425
     - tuning curve of the chosen band
   * - pump current at the lock point (uA)
     - 291.8
     - 259.8
     - 329.0
     - pump operating point
   * - initial phase error (ps)
     - 99.8
     - 99.7
     - 99.8
     - settling run
   * - lock_ps, largest error over the last 20 cycles
     - 2.77
     - 13.19
     - 8.68
     - settling run
   * - settle_ps, peak-to-peak over the last 20 cycles
     - 2.47
     - 2.91
     - 1.80
     - settling run
   * - oscillator cycles in a feedback cycle
     - 32 to 32
     - 32 to 32
     - 32 to 32
     - transistor run
   * - vtune at the first measured reference edge (V)
     - 1.238
     - 1.664
     - 1.113
     - transistor run
   * - vtune rise over the first three cycles (mV)
     - 59.4
     - 76.4
     - 61.9
     - transistor run
   * - the same, predicted from Icp and the measured lead (mV)
     - 53.9
     - 46.3
     - 61.9
     - transistor run and filter values
   * - ratio of the two
     - 1.10
     - 1.65
     - 1.00
     - transistor run
   * - power from both supplies (mW)
     - 96.6
     - 100.4
     - 92.0
     - transistor run

The settling run locks at a static offset of 1.5 ps at tt, -11.7 ps at slow and 7.8 ps at fast. The
remaining peak-to-peak error alternates from one reference cycle to the next. The pump bench's zero-charge
offset differs from these because it holds vtune at vmid. At tt the pump delivers 3.7 fC a cycle more at
vtune 1.24 V than at vmid for the same offset (scratch rerun of the pump bench's secant deck), which moves the
zero-charge point by 10 to 12 ps.

.. list-table:: Settling run and whole transistor run at tt (schematic)
   :header-rows: 1

   * - Figure
     - settling run, this release
     - whole transistor run, this release (make loop-full)
     - whole transistor run, previous release (make loop-full)
   * - start
     - vtune 20 mV above the lock point, reference 100 ps ahead
     - the same
     - vtune at 1.428 V, the lock point of the linearised oscillator
   * - initial phase error (ps)
     - 99.8
     - 99.6
     - not recorded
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

Over the whole transient the settling run's phase error stays within 7.1 ps of the whole transistor run's,
cycle by cycle from the first measured reference edge.

Blocks
------

.. list-table:: Block benches (sign-off run of this release by .ci/run, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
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
   * - feedback chain ratio at 11 GHz, as a share of 16
     - 1.00000
     - 1.00001
     - 1.00000

The I/Q phase error under mismatch (20 fixed seeds at tt) is 8.45 degrees at worst over 20 seeds, with 6 over 2 degrees, against the 2 degree row. DIV1's latch
mismatch dominates it, so this row stands open in the pending list.

The oscillator's runs carry the bias cell and DIV1 at load code 32 with its DAC, DIV2, the dummy divider and
both I/Q buffers into 150 fF a side. The pump bench drives the PFD through the reference buffer and through
the converter and TSPC stage from a source at DIV4's output levels, as the chip does.

.. list-table:: Oscillator and pump benches (signoff sim of this release at each corner, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - lowest band frequency over the window (GHz)
     - 14.50
     - 13.87
     - 15.21
   * - highest band frequency over the window (GHz)
     - 17.89
     - 17.13
     - 18.70
   * - smallest adjacent band overlap (%)
     - 61.6
     - 54.1
     - 68.5
   * - gain range of the selectable bands at vmid (MHz/V)
     - 271 to 324
     - 274 to 325
     - 265 to 320
   * - coil Q at 16 GHz
     - 11.05
     - 11.05
     - 11.05
   * - reference spur at the I/Q output (dBc)
     - -64.7
     - -62.7
     - -65.0
   * - oscillator gain of the top band at vmid, used for the spur (MHz/V)
     - 398
     - 364
     - 464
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
   * - zero-charge offset at the PFD's inputs, vtune at vmid (ps)
     - 12.1
     - -12.7
     - 18.4
   * - pump on-time in lock, the longer of UP and DN (ps)
     - 692
     - 944
     - 531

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

.. list-table:: CPU seconds of each bench (vco, pump and loop from signoff sim of this release at each corner, the others from the sign-off run by .ci/run)
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - vco
     - 475
     - 578
     - 577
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
     - 97
     - 107
     - 112
   * - loop
     - 1050
     - 1105
     - 1271
