Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. Each entry below is a fault they showed with a concrete case, the fix taken into the
plan, and the test or run that covers it now. The status column says whether that test exists in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - A band search at a window of 64 resolves 250 MHz, more than the band step, and ends 245 to 450 MHz off
       target at the slow corner, beyond the tuning room.
     - serious
     - Windows of 128 for every step, then the chosen code and its neighbour over 256, the nearer kept.
     - search.tcl count-table cases; logic bench sweep of the reference at every corner; row lock_window over
       the reference range
     - exists
   * - DR-2
     - A count-based lock detector accepts 250 MHz of error, so a slipping or railed loop shows lock.
     - serious
     - Phase-window detector on UP and DN, 64 clean cycles for lock, and a window comparator on vtune.
     - logic bench cases with slip, railed vtune and a dead pump; lockwin bench
     - exists
   * - DR-3
     - A stopped counter clock hangs the count handshake, so cal_fail is never set, and a lost reference keeps lock.
     - serious
     - A timeout on every window, counted in clk, and a reference watchdog in the counter clock domain.
     - logic bench cases with a stopped counter clock and a stopped reference
     - exists
   * - DR-4
     - fso at a fixed load-gate voltage moves by 1.6 to 2.9 times over the corners, so a DAC ratiometric to vcc
       can't reach 16.4 GHz at slow and stay under 22 GHz at fast, and a chain past its speed drives the search to
       code 63.
     - serious
     - A load DAC referenced to a replica PMOS servoed to rppd. The rule that read a count under 5W/8 as too
       fast was withdrawn under RL-1, and a row now keeps the chain above every fso the DAC reaches.
     - divider bench fso against code at every corner; row chain_margin; trim count-table case of a chain
       failing above a speed, which now ends not ok
     - exists
   * - DR-5
     - Benches chose codes their own way, so the divider and iq figures could be taken two codes away from the
       chip's, and a final count taken on another code could fail a good result.
     - serious
     - One Tcl search procedure, equal to the logic, used by every bench. Divider rows take the worst over the
       chosen code and its neighbours, and each search judges the count of the code it keeps.
     - search.tcl count-table cases; divider, iq and loop benches call it; the same tables fed to the RTL
       sequencer (tests/logic_search.test)
     - exists
   * - DR-6
     - A varactor between the tank and vtune has its C-V step at 2.0 to 2.6 V, moving with vcc and threshold,
       while hold and lock sit at vcc / 2.
     - serious
     - AC-coupled varactor biased from vmid, hold at vmid, window 0.6 V to vcc - 0.6 V.
     - vco bench gain at vmid over the bands (rows kvco_low, kvco_high) at every corner
     - exists
   * - DR-7
     - The plan's benches cost about 250 CPU-minutes, and the loop bench repeated every block bench.
     - serious against the 30-minute aim
     - The loop bench measures only what its run needs, faults aim at short benches, and the transistor loop's
       time is measured first.
     - CPU time of each bench printed in its log and recorded in the datasheet
     - exists
   * - DR-8
     - A gain spread of -30 % to +45 % with passive spread and loop delay takes the bandwidth to 2.49 MHz and the
       margin to 52.5 degrees.
     - serious at the edges
     - Gain budget -25 % to +35 %.
     - rows bw_low, bw_high, phase_margin; rows kvco_low, kvco_high
     - exists
   * - DR-9
     - The closed-loop -3 dB frequency is 5.8 MHz against a 6 MHz limit read as bandwidth.
     - minor
     - Bandwidth is the open-loop unity-gain frequency. The -3 dB figure is printed beside it.
     - model bench
     - exists
   * - DR-10
     - At slow only 0.435 V is left for the pump's source, cascode and switch, so band edges were credited with a
       window the pump can't hold.
     - minor
     - Window 0.6 V to vcc - 0.6 V, band edges taken there.
     - vco bench at the window ends; pump bench current at both ends (row pump_window_ends)
     - exists
   * - DR-11
     - A window of 256 does not fit 8-bit registers and counts reach about 304.
     - minor
     - 10-bit counter, window lengths as exponents.
     - logic bench at the top band and lowest reference
     - exists
   * - DR-12
     - DIV1's outputs near vcc would forward-bias DIV2's clock pair, and the converter needs two VBE of shift.
     - minor
     - Emitter-follower shift at the clock input of every CML divider and in the converter.
     - chain bench at 11 GHz at every corner (row chain_ratio)
     - exists
   * - DR-13
     - The level shifters shrink UP and DN pulses at slow, so a reset delay set at typical lets the dead zone back.
     - minor
     - Reset delay set from the shifters' shortest pulse at slow.
     - pump bench dead_zone_ps at every corner (row dead_zone)
     - exists
   * - DR-14
     - The counter clock reaches 172 MHz during the trim, faster than the flow's 125 MHz.
     - minor
     - The flow constrains clk at 128.1 MHz and cnt_clk at 200 MHz.
     - flow bench; rows setup_slack and hold_slack at the slow and fast corners with a 5 % derate
     - exists; met (0.904 and 0.114 ns)

Second review
-------------

A second reading of the plan and the specification found the case below. It held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R2-1
     - The overlap formula assumes frequency rises with code. With falling order, or with a gap and one band out of
       order, it returns values above 100 % and the 30 % row passes a broken bank.
     - serious
     - Frequency rises with code, because a set bit disconnects its bank capacitor. The overlap figure is -100 %
       for any pair whose lower or upper edge does not rise with the code, and a gap gives a negative overlap.
     - tcltest cases of measure::overlap_pct with gaps and falling order; row band_overlap at every corner
     - exists

Review of the first transistor loop
-----------------------------------

The first loop was read as netlists and waveforms, and the iq bench was rerun on the same mismatch samples
with one change at a time. A reviewer who had no part in the changes then read the specification and the
revised plan. The whole core was finally run on transistors over 0.6 us at tt, which showed the fault of the
two-run method entered as RL-12.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RL-1
     - Mismatch sample 7 at tt gives 9.7 GHz at code 32, a count of 38 in 64. Reading a count under 5W/8 as too
       fast walks the trim down to code 0, where DIV1 stops and the trim fails.
     - serious
     - Only a count above W is too fast, in the search procedure, the iq deck's trim and the logic. The chain
       divides every fso that the DAC reaches at each corner.
     - tcltest trim-12 on the sample's count table (trims to code 60); row chain_margin; iq bench
     - exists
   * - RL-2
     - The iq bench drove DIV1 with 0.4 V peak-to-peak, where the oscillator gives 1.1 V, so the clock pairs'
       offset dominated the I/Q error.
     - serious
     - The iq bench drives DIV1 from the oscillator cell, muted for the trim and running near 16 GHz for the
       measurement.
     - iq bench; row iq_mismatch
     - exists; iq_mismatch was open after three attempts (2.70 deg worst on the schematic, 4.72 deg with DIV1
       extracted, 2.04 deg with one sample over on the new draw of the ce7173e run) and is met after the fourth
       (RC-13)
   * - RL-3
     - Two samples stay over 2 deg at the real drive, a skew of the latches. The kit draws one mismatch factor
       for each npn13G2 instance whatever its Nx.
     - serious
     - DIV1's matched devices are unit arrays, one instance a unit, with counts from a contribution table.
       The layout draws the same units, common centroid where the table asks.
     - contribution table in the design notes; row iq_mismatch on the extracted DIV1; row iq_layout of the
       drawn divider's configuration
     - exists; iq_layout met at three corners (0.10 to 0.15 deg, sign-off run of f5050e5); iq_mismatch was open
       (4.72 deg worst, extracted; 2.04 deg on the new draw of the ce7173e run) and is met after the fourth
       attempt (RC-13, RC-14)
   * - RL-4
     - The divider plots predated the release.
     - minor
     - Plots come from ``make plots`` on the release and name their run. The fso plot shows fso against the
       load-gate voltage and the code at every corner.
     - the plots' runs
     - exists
   * - RL-5
     - The vco bench loaded the oscillator with stand-in capacitors and fed it from ideal bias sources.
     - minor
     - The bias cell and DIV1 with its DAC, loads and buffers are in every vco run.
     - vco bench rows
     - exists
   * - RL-6
     - The pump's on-time in lock, which sets its noise share, was not measured with the chip's edges.
     - minor
     - The model takes the on-time from a pump run whose clocks pass the reference buffer and the TSPC stage.
     - model jitter by source
     - exists
   * - RL-7
     - Every schematic placed devices on a grid with labels and no wires.
     - style
     - DIV1's schematic, which LVS compares, is drawn with wires in signal-flow order. Other cells follow as they
       change.
     - reading the schematic
     - DIV1 redrawn; other cells not yet
   * - RL-8
     - The DAC's range did not hold mismatch at the corners. The nominal trim sat at code 59 at slow and 14 at
       fast, and samples ran out of codes at both ends.
     - serious
     - fso's sensitivity to mismatch reduced, then the DAC's span and step set so that each corner's nominal
       code plus the samples' spread stays two codes inside both ends.
     - rows on fso at code 63 at slow and code 0 at fast; row trim_ok in every iq sample
     - exists
   * - RL-9
     - The settling run settles to a static offset while a linear model settles to zero, so the model error on
       a 100 ps step is at least 30 %.
     - serious
     - The model's settled phase is the pump's offset with the chip's edges at that corner. The comparison is
       the largest difference over the whole run.
     - row model_agreement
     - exists
   * - RL-10
     - The bench CPU estimates predated the changes, and the whole run would pass 30 minutes on 8 cores.
     - serious against the aim
     - Each bench prints its CPU, and the datasheet records it. The whole run is held at 240 CPU-minutes.
     - CPU table of the datasheet; wall time of ``.ci/run``
     - exists; not met: 72 minutes of wall time at f5050e5, 57 minutes at ce7173e after attempt 1 of 3 (the
       loop and model benches' independent decks at once), about 307 CPU-minutes (ci_time in the pending list)
   * - RL-11
     - The ten-cycle transistor run did not start in lock. vtune fell 0.2 V at tt and 0.6 V at fast before the
       first measured cycle, so the correction measured the recovery from that dip.
     - serious
     - The reference's first edge is placed 100 ps ahead of the feedback's first edge from the start. The
       correction is checked against the charge that the lead predicts.
     - rows cycle_count_low, cycle_count_high, correction_sign and the correction-size row
     - exists
   * - RL-12
     - The settling run's oscillator was linearised at vmid, where the varactor's gain below and above differ by
       two. Its lock point was 0.2 V off and its gain 40 % high, and its feedback source added a 34 ps offset that
       the whole transistor core does not show (1.54 ps over 0.6 us at tt).
     - serious
     - The behavioural oscillator follows the transistor tuning curve through the lock point, and the feedback
       and the pump bench's clocks reach the PFD through the reference buffer and the TSPC stage.
     - settling run against ``make loop-full`` at tt; rows lock, settle, model_agreement
     - exists; make loop-full with DIV1 extracted: tt 9.67 / 2.35 ps and slow 22.02 / 2.90 ps against the
       settling run's 10.12 / 2.39 and 22.07 / 2.95; fast 14.15 / 1.74 ps against 14.65 / 1.74

Review of the release candidate
-------------------------------

The release candidate (DIV1 drawn and extracted, 50 of 51 rows of the specification met in the sign-off run
of ce7173e) was read as netlists, schematics, benches, the logic and the flow, with the pump, oscillator, bias
and safe-operating-area decks rerun at tt, slow and fast and the iq bench rerun with one mismatch contributor
moved at a time on the extracted DIV1. RC-1 is open for the on-time, and the spur meets its row at every corner and the -70 dBc aim at tt and fast; RC-3 is done but
for the capacitor at the core's emitter node, which moved the lock points and was removed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RC-1
     - UP and DN are on for 689, 944 and 526 ps in lock at tt, slow and fast, which sets the pump's share of the
       jitter (261 of 303 fs at tt) and, through the switches' gate charge, the -62.9 dBc spur.
     - serious for jitter and spur
     - A fast-reset PFD and shifters whose output edges both come from pull-downs, matched switches, and the
       lock window set again from the new pulse.
     - pump bench on-time and spur rows; model jitter
     - open for the on-time: 570, 815 and 392 ps (pump bench, run of f413422) against the pump_on_time row of 250 ps, in signoff/pending with three attempts recorded (the drawn PFD and the UP and DN shifter with its own bias and assist are in the product; the steered pump met the row and was left out for its static offset at slow); the spur is -67.9, -65.5 and -70.0 dBc, and the pump's share of the jitter 77 fs at tt; the figure of merit meets -235 dB at every corner (-238.35, -236.20 and -240.29 dB)
   * - RC-2
     - The bias cell's vbn follower XQ4 sits at 2.2 to 2.4 V of VCE with a high-impedance base and a reversed
       base current, an open-base device above BVceo at start-up. The safe-operating-area check held sg13_hv
       devices to the model cards' generic warnings, which buried the real cases.
     - serious (reliability)
     - An sg13_hv NMOS cascode in XQ4's collector whose gate follows ncr. The check holds every device to the
       process specification's ratings, flags every npn13G2 with a reversed mean base current and says whether
       its base node is low-impedance.
     - bias bench start-up figures; make soa at three corners; tcltest soa cases; datasheet table
     - exists; XQ4 at 0.65 to 0.96 V in operation and at most 1.18 V in the start-ups (bias bench); make soa at three corners lists what is left over a rating in the datasheet
   * - RC-3
     - The oscillator's tail base and varactor bias are unfiltered in the jitter band, and the model leaves
       flicker and bias noise out.
     - serious for the model; moderate for jitter
     - An RC on the tail base and bypass on vmid and the varactor taps; the oscillator's noise from .noise with
       its bias cell and DIV1's load.
     - model bench; phase-noise plot by source
     - exists; 3 kohm and 51 pF on the tail base (0.8 MHz), 9.6 pF on each well tap and on vmid's divider; the model's bias source comes from .noise of the oscillator deck with the bias cell and DIV1 at its 16 held points, every device and flicker included, through push-run sensitivities of each line, and adds 21 fs at tt (model bench, sign-off run of 0e64eae); a 200 fF capacitor at the core's emitter node was tried and removed ("Oscillator" in the design notes); tests/test_model.py has a hand-worked case for the source
   * - RC-4
     - A count window with no cnt_clk edge ended the calibration, while the search procedure reads it as a count
       of 0 and steps on, so a die whose trim steps onto a stopped code (mismatch sample 7 stops at codes 0, 3
       and 4) failed on the logic alone.
     - serious
     - A window that times out returns a count of 0, read as too slow. Only a search that keeps a stopped code
       fails (codes 2 and 4).
     - logic bench cases of sample 7, a fast table with a stopped code and a trim that ends stopped; tcltest
       logic_search and search cases with stopped codes
     - exists; logic bench met (make logic and signoff sim logic on commit 0cb8e61)
   * - RC-5
     - The logic bench checked only that the final count lay within tolerance, and the logic and the search
       procedure differed by a code in 7 of 9 normal cases because the counter reads floor or floor plus one.
     - moderate
     - The bench replays every search of the logic through the Tcl procedure on the counts the logic read and
       compares each step, the kept code, its count and the verdict.
     - logic bench
     - exists; the logic and the procedure agree on all 189 searches of the bench
   * - RC-6
     - STATUS bit 0 used the cnt_clk-domain reference_lost without synchronisation.
     - moderate
     - STATUS takes the synchronised copy; the lock port keeps the direct gate.
     - logic bench register-read case; flow timing report
     - exists; an OpenSTA path search on the flow's routed netlist finds no path from reference_lost to the
       register read data
   * - RC-7
     - The oscillator gain rows read the slope across vmid +- 0.525 V of every band, labelled as the gain at the
       lock points.
     - minor
     - The vco bench prints its slopes as kvco_slope_*, and the rows read the gain at each lock point from the model bench's held-vtune runs.
     - vco bench; model bench; rows kvco_low and kvco_high
     - exists
   * - RC-8
     - Documents stale against the code: the logic bench's table, a placeholder window, cnt_clk's source, the
       README's claim about the commits after ce7173e, a fault patch's rppd width, two waveform cases with no
       generator.
     - minor
     - Each corrected from the run that made it. The waveform cases are written by ``tests/cases/waveforms.tcl``.
     - this table; the documents' named runs
     - mended
   * - RC-9
     - The loop bench's detector gain carried the static offset's charge, which the step model then added again
       (model error 18.8 % at slow against 20 %).
     - serious
     - Each lead is counted from the settling run's static offset.
     - loop bench model_error_pct; tcltest loop cases on a cut of the slow run's log
     - exists; model error 7.98, 6.74 and 4.71 % at tt, slow and fast (loop bench by signoff sim on the tree committed as 6a6339b); 8.00, 16.67 and 6.37 % in the sign-off run of 5a31fa7, after the pump's cut (the datasheet's "Loop" gives why slow rose)
   * - RC-10
     - The model bench's .noise points held the oscillator pair's bases at their DC bias and DIV2's master latch
       at its crossing, which overstates the tank and chain noise.
     - moderate
     - Every inner node of the oscillator cell and of each chain stage is held at its transient value through a 1 MH choke at each noise point.
     - model bench; phase-noise plot by source
     - exists; oscillator 58 fs and chain 54 fs of the 283 fs at tt in the sign-off run of 5a31fa7, against 103 and 82 fs before
   * - RC-11
     - The model's tests caught 16 of 43 one-line errors of its code, none of the noise sum's factors, and pinned
       no jitter or lock time to a hand-worked value.
     - serious
     - A hand-worked case for each noise source and for the lock time, with unequal inputs where the code chooses
       between two.
     - tests/test_model.py
     - exists; 58 of 60 one-line mutations of the model's code caught (scratch copies outside the repository); the two left change a fit's reach and write N as a constant equal to the fixture's
   * - RC-12
     - The lock points' Kvco came from ramped vtune corrected by its lag and read 6 % low at slow, so the largest
       bandwidth at slow was 5.85 MHz against 6 MHz.
     - serious
     - Kvco and the lock point from two 2 ns runs with vtune held either side of each point. The pump's sources were cut by a fifth, so the largest bandwidth at slow is about 4.9 MHz.
     - model bench bw_high; rows kvco_low and kvco_high
     - exists; bw_high 4.96 MHz at slow and the lock-point gains 278 to 377 MHz/V in the sign-off run of 5a31fa7
   * - RC-13
     - The I/Q error under mismatch comes from the 16 GHz clock path: the oscillator's followers (42 % of the
       variance), DIV1's clock units (32 %), the buffer inputs (10 %), the followers' pull-downs (7 %).
     - serious (the product's row)
     - The followers are AC-coupled into DIV1's clock pairs (0.5 pF cap_cmim, 1.9 kohm rppd) from a replica follower's reference, with their current raised from 1.25 to 2.0 mA. Followers, pull-downs and the buffers' tails are unit instances with their own resistors, the buffers' loads four times the area, and two output tracks of DIV1 swapped for equal wiring (91.84 and 91.81 fF).
     - iq bench on 20 sign-off seeds and 20 more; row iq_mismatch and the sigma rows; contribution table
     - exists; iq_mismatch met (1.22 deg worst in the sign-off run of 0e64eae); the sigma aim is missed, 0.60 deg on that run's draw, 0.43 and 0.75 deg on two earlier draws, and stands in the pending list (iq_mismatch_sigma)
   * - RC-14
     - The contribution target could not run on the extracted DIV1, whose instance names are gone, and the
       extracted netlist holds each side of a data or latch pair as one instance.
     - moderate
     - The contribution target finds devices by their nets on the extracted netlist. DIV1's tails are drawn in the schematic as the units the layout draws, after which the extraction keeps every drawn unit as its own instance.
     - make contribution; tcltest div1-2 (the extracted netlist's npn13G2 instances against the layout's placements, 56 and 56)
     - exists
   * - RC-15
     - The iq bench judged rising edges only, while the falling-edge error differs (sample 37: 2.93 deg rising,
       3.62 falling).
     - moderate
     - The bench prints both edges and their signed skews. The row judges the rising edge of each differential
       clock, on which the ADC's channels sample.
     - iq bench; rows iq_mismatch, iq_mismatch_sigma and the falling edge's stretch row
     - exists

Review of the second release candidate
--------------------------------------

The second release candidate (commit eea8268) was read as netlists, schematics, benches, the model and its
tests, and its whole ``.ci/run`` was repeated on a clean clone. RS-8 and RS-9 come with the I/Q work that they
call for and stand open in ``signoff/pending`` (iq_crossings).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Entry
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RS-1
     - The loop's detector gain came from the level shifters' latches, not from the pump current: the charge
       per lead was 1.31, 1.77 and 1.28 times the DC current at tt, slow and fast, because the PFD padded its
       pulse just above the shortest pulse the shifter passed.
     - serious
     - Drivers that steer a tail current through thick-oxide cascodes into rppd loads (cpdrv), with the PFD
       without its long-channel reset delay, gave 1.177, 0.968 and 1.240 times the DC current. They are not
       in the product: their static offset at slow, -84.7 ps, took the lock row to 88.6 ps against 50 ps.
     - pump bench; the whole .ci/run of e700d68 (spec group)
     - open (pending)
   * - RS-2
     - UP and DN reached their output switches through different shifter paths, and the on-time was read on
       the dump switch's gate, so the skew between the output currents was never seen.
     - moderate
     - With the drivers, UP and DN passed equal halves and the pump bench read the on-time and the skew on
       the output switches' own currents: 120.6, 233.3 and 67.2 ps, and a skew of 26.3, 61.4 and 16.7 ps
       against 20 ps. Left out with the drivers.
     - pump bench on e700d68
     - open (pending)
   * - RS-3
     - Both steering pairs crossed with both switches off, so their source nodes jumped and returned their
       charge, and the gate feedthrough was balanced at tt only: -66.2 dBc at slow against the -70 dBc aim.
     - serious for the spur aim
     - With the drivers, the gates crossed at their midpoint with both switches on and antiphase dummies took
       the feedthrough, which gave -71.94, -65.58 and -74.96 dBc worst of the three points. Left out with the
       drivers; the -45 dBc row is met.
     - pump bench on e700d68
     - open (pending)
   * - RS-4
     - Spur, charge gain and offset were measured at vtune = vmid only.
     - moderate
     - The pump bench of the steered pump ran the spur deck at each corner's lock point and both window ends
       with the selected band's held-vtune gain. It went out with the drivers and stands in the pending list.
     - pump bench on e700d68
     - open (pending)
   * - RS-5
     - The model read a multi-stage cell's edge noise only at its output's crossing.
     - serious for the figure of merit
     - Every inner switching node of the PFD, the shifters, the converter and the TSPC stages is a stage of
       its own at its own crossing, listed by cell in the model bench's stage list. The edge formula counts
       the noise that a slow node loses through its own conductance, and the converter's and the TSPC
       stage's edges agree with a transient with seeded noise sources within 8 %. With every stage counted
       the figure of merit missed its row until the PFD's reset edge, the UP and DN shifters' latch and the
       feedback converter were made faster (design notes, "The PFD's reset node and the static controls'
       shifter"): -238.35, -236.20 and -240.29 dB at tt, slow and fast on e55236f.
     - model bench; make edge-check, recorded in the model description; row fom
     - exists
   * - RS-6
     - The ends of the UP and DN pulses were not counted.
     - moderate
     - The falling edges of the PFD's outputs and of the shifters are counted at the reference rate, taken
       times the DC current over the charge gain.
     - model bench; tests/test_model.py (hand-worked pulse ends)
     - exists
   * - RS-7
     - The model's tests could not catch a dropped source or a slip on the figure-of-merit path.
     - moderate
     - A case sums hand-worked variances apart from the code and checks the jitter and fom_db at a fixed
       power, one asserts the set of sources, and one checks the bench's conversions against a recorded
       figures file and its printed lines (make model-case writes both).
     - tests/test_model.py
     - exists
   * - RS-8
     - The iq bench pairs I-rise with Q-rise and I-fall with Q-fall only, so a duty error that I and Q share
       reads 0 while the four intervals between consecutive crossings are 90, 90 + d, 90 and 90 - d degrees.
     - serious for the product row
     - The bench prints the duty of I and Q and all four intervals, the rows judge the worst of them, and the
       datasheet names the crossings the ADC samples on.
     - iq bench (not built)
     - open (pending iq_crossings)
   * - RS-9
     - The iq bench measures 2 to 3 ns after its start, inside the settling of the AC coupling and of the
       HBTs' self-heating.
     - moderate
     - The window after at least four coupling time constants, and each sample's drift between two windows
       printed.
     - iq bench (not built)
     - open (pending iq_crossings)
   * - RS-10
     - Mute discharged the oscillator's 51 pF tail-base filter, so the first band window opened while the core
       was still starting.
     - moderate (calibration margin)
     - Mute opens the tail's emitter and the filter keeps its charge. The unmute bench runs the oscillator, the
       bias cell, the load DAC and DIV1 from mute and reads the start to within 1 % of the steady frequency:
       1.71, 2.67 and 1.27 ns against the 128 ns band settle.
     - unmute bench, row unmute_start (at most half of the band settle)
     - exists
   * - RS-11
     - ``.ci/run`` took 90 minutes alone on 8 cores (about 480 CPU-minutes) in the run of 4700030 and 173
       minutes on another machine of the same kind, against the 30-minute aim and the 120 minutes after which a
       submission does not land. The vco bench ran 80 transients a corner for figures no row needs at that
       density, the filter fault reran the whole model bench at three corners, and patience = 2 doubled every
       time-out.
     - serious (delivery)
     - Each bench runs only what its rows judge (vco at the window's ends, divider and fso rows at their own
       corners, shorter count runs in the iq, div1 and loop benches); the sweeps moved to make targets; the
       filter fault aims at the short dynamics bench; patience back to 1; both configurations run side by side.
     - ``.ci/run`` of 543868d: 59 minutes and 408 CPU-minutes, every row's worst figure unchanged but the band
       rows' 7 to 10 MHz; of f641d85: 46 minutes and 306 CPU-minutes; of f413422: 40.5 minutes and 273
       CPU-minutes; the ci_time row holds what is left
     - open (ci_time, against the 30-minute aim)
   * - RS-12
     - The step comparison was partly fitted on itself: the detector gain came from the same transistor run,
       and C2 was the filter cell alone.
     - moderate
     - The step model takes the charge gain from a pump sweep at the lock point and R, C1 and C2 from a fit to
       the impedance at vtune with the pump, vtwin and the oscillator's load, all run by the loop bench.
     - loop bench, rows model_agreement and correction_size
     - exists
   * - RS-13
     - At slow the PFD lost edges beyond about 0.5 ns of lead, so the loop could settle half a period off.
     - serious
     - The reset ends once both halves reset, and a hold line stretches UP and DN.
     - row detector_sign; settling runs from 750 ps either way
     - exists
