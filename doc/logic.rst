Control logic
=============

The control logic ``pll_ctrl`` is synthesisable SystemVerilog in ``rtl/``. It runs on clk, the reference
divided by four (125 MHz at a 500 MHz reference), and counts cnt_clk, the feedback divider's output fb divided
by four by two TSPC stages in the core. cnt_clk therefore runs at fvco / 128 (125 MHz in lock), and at
fso / 128 while the oscillator is muted and DIV1 free-runs. The reset rst_n is asserted asynchronously and
released through two flip-flops in each clock domain. Every asynchronous input (en, late, low, high) passes
through a two-flop synchroniser before it is used.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 125 MHz logic clock from the reference
   * - rst_n
     - in
     - asynchronous reset, active low
   * - en
     - in
     - starts the calibration when asserted, returns to idle when deasserted
   * - cnt_clk
     - in
     - oscillator or free-running DIV1 divided by 128
   * - late
     - in
     - lockwin flag, set when UP or DN outlasts the phase window
   * - low, high
     - in
     - vtwin flags, vtune below 0.6 V or above vcc - 0.6 V
   * - reg_addr[4:0], reg_wdata[7:0], reg_we
     - in
     - register write, taken at the rising edge of clk
   * - reg_rdata[7:0]
     - out
     - register read, combinational from reg_addr
   * - band[3:0]
     - out
     - capacitor bank code
   * - dac[5:0]
     - out
     - DIV1 load DAC code
   * - mute
     - out
     - stops the oscillator, so that DIV1 free-runs
   * - hold
     - out
     - holds vtune at vmid and opens the loop
   * - lockclr
     - out
     - clears lockwin's late flag
   * - lock
     - out
     - loop locked
   * - cal_fail
     - out
     - calibration or lock failed, code in the failure register

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - ``pll_ctrl``
     - both
     - top level, reset release and en synchroniser
   * - ``regs``
     - clk
     - register file, sticky loss of lock and loss counter
   * - ``sequencer``
     - clk
     - start-up sequence, divider trim, band search, close, lock and failure
   * - ``freqcount``
     - both
     - 10-bit counter in the cnt_clk domain with its handshake and timeout in clk
   * - ``lockdet``
     - clk
     - lock and loss of lock from late, low and high
   * - ``refwatch``
     - cnt_clk
     - marks the reference as stopped when clk falls silent

The window lengths, tolerances and waits are in the package ``rtl/pll_ctrl_pkg.sv``, which the phase-domain
model reads for its lock time.

Sequence
--------

The sequencer leaves idle when en is asserted and waits 64 cycles for the bias and the oscillator to settle.
It then trims DIV1, searches the bank and closes the loop. A failure parks it in the failed state with the loop
open until en is deasserted or a recalibration is requested.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - mute
     - hold
     - Codes driven
     - Leaves for
   * - idle
     - 0
     - 1
     - 1
     - preset dac and band
     - settle, when en is asserted
   * - settle
     - 1
     - 1
     - 1
     - preset dac and band
     - trim, or close under manual override
   * - trim
     - 2
     - 1
     - 1
     - dac under search, preset band
     - band, or failed
   * - band
     - 3
     - 0
     - 1
     - trimmed dac, band under search
     - close, or failed
   * - close
     - 4
     - 0
     - 0
     - trimmed dac and chosen band
     - locked, or failed after 1024 cycles without lock
   * - locked
     - 5
     - 0
     - 0
     - unchanged
     - close on loss of lock, or settle with auto recalibration
   * - failed
     - 6
     - 0
     - 1
     - as they were at the failure
     - settle on a recalibration request

Both searches set one bit a step from the top, keep the bit unless the count exceeds the window, and count the
final code over a longer window. Only a count above the window is read as too fast, because a working divider
under mismatch can count far below the window at mid codes. The band search then counts the neighbour towards
the target over the final window (the lower neighbour after a count above the window, the upper one after a
count below it) and keeps the code whose count lies nearer the window, the first code on a tie. The kept
code's own count is held to the tolerance.

A window in which cnt_clk gives no edge reads as a count of 0. This happens at a DAC code where DIV1 stops
(mismatch sample 7 at tt stops at codes 0, 3 and 4), or when the oscillator or the chain is dead. A count of
0 is too slow, so the search keeps the bit and carries on, as the search procedure of the benches does with a
stopped divider. Only the kept code's count decides a failure. A kept count of 0 fails with code 2 (trim) or 4
(band search), and any other count off by more than the tolerance with code 1 or 3.

.. list-table::
   :header-rows: 1

   * - Search
     - Bits
     - Settle (cycles)
     - Step window
     - Final window
     - Tolerance (counts)
   * - divider trim
     - 6
     - 8
     - 64
     - 128
     - 8
   * - band search
     - 4
     - 16
     - 128
     - 256
     - 4

A window of W cycles of clk counts W fvco / (32 fref), so the target is W at every reference. Window lengths
are written as exponents and held to 3 to 9, so that a count fits the 10-bit counter.

Frequency counter
-----------------

A count starts with a gate that is high for exactly W cycles of clk. The cnt_clk domain synchronises the gate,
counts the edges of cnt_clk while it is high, saturating at 1023, and raises a done flag when it falls. The clk
domain takes the count once it has seen done low and then high again, so a flag left over from the last window
is never mistaken for the new one. The count is stable for at least two cycles of clk before it is taken. The
sequencer starts a window only when the counter is idle, so a window cut short by en or a recalibration runs
out first and its count is dropped.

Every window has a timeout of W + 64 cycles of clk from its start, counted in clk, so that a stopped cnt_clk
cannot hang the handshake. A window that times out returns a count of 0 to the sequencer. A completed count is
never 0, because the counter loads 1 at the first edge inside the gate. A timed-out window ends about 60 cycles
of clk (0.5 us) later than a completed one, which a search that steps onto a stopped code adds to the lock
time.

Lock detection
--------------

``lockdet`` holds lockclr high while the loop is open. Once the loop is closed it reads late every cycle of
clk, pulses lockclr after every late read and ignores late for the next three cycles while the clear crosses
back through the synchroniser. Lock is asserted after 18 clean cycles (64 reference cycles and the
synchroniser) with vtune inside the window.

Lock is lost when late is read twice without a clean 18-cycle interval between the two reads, when low or high
is asserted, or when the reference is marked as stopped. Each loss sets the sticky loss bit and increments the
loss counter. Without auto recalibration the sequencer returns to close and the detector starts counting clean
cycles again.

Stopped reference
-----------------

With the reference gone clk stops, so the clk domain cannot clear lock. ``refwatch`` therefore runs on
cnt_clk. It synchronises a heartbeat of clk / 8 (slow enough that a cnt_clk near half of clk cannot alias it
into silence) and marks the reference as stopped after 64 cycles of cnt_clk without a heartbeat edge. The lock
output is the sequencer's lock flag gated by this mark. The mark is held until four heartbeat edges have been
seen, so that the clk domain records the loss when the reference returns.

Register reads see only clk-domain flip-flops. STATUS bit 0 is the sequencer's lock flag gated by the mark
after its two-flop synchroniser into clk, the same copy that ``lockdet`` uses. With the reference stopped no
read can be made, and for up to two cycles of clk after it returns, before the mark has crossed, STATUS bit 0
can still show the old lock while the lock port is already low.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x00
     - CONTROL
     - read, write
     - 0x00
     - 0 manual override, 1 auto recalibration, 2 recalibrate (write 1, reads 0)
   * - 0x01
     - STATUS
     - read, bit 2 write 1 to clear
     - 0x00
     - 0 lock, 1 cal_fail, 2 sticky loss of lock, 6:4 state code
   * - 0x02
     - FAILURE
     - read
     - 0x00
     - 2:0 failure code
   * - 0x03
     - PRESET_DAC
     - read, write
     - 0x20
     - 5:0 dac code in idle and under manual override
   * - 0x04
     - PRESET_BAND
     - read, write
     - 0x08
     - 3:0 band code in idle, during the trim and under manual override
   * - 0x05
     - TRIM_WINDOWS
     - read, write
     - 0x76
     - 3:0 step window exponent, 7:4 final window exponent
   * - 0x06
     - BAND_WINDOWS
     - read, write
     - 0x87
     - 3:0 step window exponent, 7:4 final window exponent
   * - 0x07
     - DAC
     - read
     - 0x20
     - 5:0 dac code driven
   * - 0x08
     - BAND
     - read
     - 0x08
     - 3:0 band code driven
   * - 0x09, 0x0a
     - TRIM_COUNT
     - read
     - 0
     - kept trim count, bits 7:0 and 9:8
   * - 0x0b, 0x0c
     - BAND_COUNT
     - read
     - 0
     - kept band count, bits 7:0 and 9:8
   * - 0x0d
     - LOSS_EVENTS
     - read
     - 0
     - losses of lock since reset, saturating at 255

Other addresses read 0. Manual override applies the preset codes after the settle wait and closes the loop
without either search. The window registers are read at every count, so they should be written while en is
deasserted.

.. list-table:: Failure codes
   :header-rows: 1

   * - Code
     - Cause
   * - 1
     - trimmed count off by more than 8
   * - 2
     - the trim kept a code that counted 0 (DIV1 or the chain stopped)
   * - 3
     - band count off by more than 4
   * - 4
     - the band search kept a band that counted 0 (the oscillator or the chain stopped)
   * - 5
     - no lock within 1024 cycles of closing the loop

Verification
------------

The logic bench (``benches/logic.tcl``, ``make logic``) builds ``tb/logic_tb.cpp`` with Verilator around a
model of the analog part and the reset test ``tb/reset_tb.sv`` with Icarus. It prints failures (failed checks)
and reset_unknowns (output bits ever unknown from the assertion of reset to 8 us after enable).

The model feeds cnt_clk at fso / 128 while mute is asserted and at the oscillator frequency / 128 otherwise,
with clk at a quarter of the reference and the two edges unrelated in phase. fso comes from the divider bench's
curves and the oscillator from the vco bench's tuning points of each corner, both interpolated linearly. Once
the loop is closed, a per-cycle loop model (260 uA pump, 9 kohm, 17.7 pF and 1.1 pF filter, N = 32, the same
poles and zero as the chip's pump at three times the current into a filter scaled to match) moves vtune, and late, low and high follow the phase error and vtune. ``make tables`` runs the divider bench's
curves, and the vco, lockwin and vtwin benches at tt, slow and fast, and ``tb/tables/generate.tcl`` writes
``tb/tables/CORNER.txt`` from them. The phase error that sets late comes from the lockwin bench and the vtune
thresholds from the vtwin bench. ``make tables-windows`` reruns the lockwin and vtwin benches alone and
rewrites those three lines of each table, leaving its fso and oscillator rows. The committed tables' fso and
oscillator rows come from ``make tables`` on the circuits of e55236f, and their detector lines from ``make
tables-windows`` on those of 71a424f, DIV1 extracted from its layout.

The bench records every window that the sequencer starts (the code, the window length and the count that the
logic read) through public signals of ``pll_ctrl``, and prints each finished search with the code it kept,
that code's count and its verdict. ``benches/logic.tcl`` then runs the search procedure of the benches
(``benches/lib/search.tcl``) on exactly the counts that the logic read and compares the steps, the kept code,
its count and the verdict. Each difference counts as a failure. The comparison is made on the logic's own
counts because a window reads floor or floor plus one of W fvco / (32 fref), depending on the phase between
clk and cnt_clk, so the procedure run on a table's frequencies can keep a code one step away from the logic's
(sample 7 below).

.. list-table:: Logic bench, ``signoff sim signoff/pll.toml logic --out build/signoff-logic -j 1`` on the
   tree committed as 0cb8e61, tables of commit eb5d03e
   :header-rows: 1

   * - Case
     - Checks
     - Result
   * - calibration and lock at tt, slow and fast, references 487.5, 500 and 512.5 MHz
     - one trim and one band search, trimmed and chosen counts within tolerance, mute and hold in each state,
       lock within 20 us, lock held 5 us
     - lock 12.70 to 15.34 us after enable
   * - references from 487.5 to 512.5 MHz in 1.25 MHz steps at each corner
     - lock, chosen band within tolerance of the target at vmid
     - bands 7 to 11 (tt), 11 to 14 (slow), 2 to 7 (fast), worst residual at vmid 117 MHz (tt), 110 MHz
       (slow), 79 MHz (fast)
   * - bank shifted so that band 15 is needed at 487.5 MHz
     - band 15 chosen and its count read back above 255
     - band 15, count 256
   * - fso of mismatch sample 7 at tt (``tests/cases/trim_sample7.txt``, codes 0, 3 and 4 stopped), 500 MHz
     - lock, counts within tolerance
     - dac 59 (count 127), band 9, lock 12.74 us after enable; the logic read 65 at code 60, where the
       procedure on the table's frequency counts 64 and keeps code 60
   * - fast corner at 487.5 MHz with code 8 stopped
     - the trim reads 0 at code 8 and carries on, lock, counts within tolerance
     - code 8 read 0, dac 14, band 2, lock 15.82 us after enable (15.32 us without the stop)
   * - fso at most 14 GHz
     - cal_fail with code 1, dac 63, loop open
     - passes
   * - feedback chain dividing by three too many above a speed 100 MHz under DIV1's frequency at the trim's
       first trial (code 32 at tt)
     - the trim climbs to dac 63 and ends in cal_fail with code 1
     - passes
   * - fast corner with fso 1.5 times higher and code 8 stopped, so that the trim ends on code 8
     - cal_fail with code 2, dac 8, loop open
     - passes
   * - cnt_clk stopped from the start, and stopped during the band search
     - every window reads 0, the search climbs to dac 63 or band 15 and ends in cal_fail with code 2, and
       with code 4
     - passes
   * - reference stopped in lock, then restarted
     - lock cleared without clk, loss recorded, lock regained
     - lock cleared 0.53 us after the last edge
   * - pump at a thousandth and the reference 0.2 % high
     - loss from late reads with vtune inside the window
     - lock lost after 0.19 us
   * - reference moved to 512.5 MHz in lock
     - loss with high asserted, and with auto recalibration a new band and lock
     - band 9 to 11, lock again after 14.56 us
   * - pump dead with 2 uA of leakage
     - loss of lock
     - lock lost after 0.38 us
   * - every register read at every edge of cnt_clk and of the reference while the reference stops and returns
     - no read changes between rising edges of clk, STATUS bit 0 equal to lock in lock and on all but at
       most two of 400 edges of clk after the return, loss recorded
     - no read changed, STATUS bit 0 and lock differed at 1 edge
   * - en deasserted in the band search's final window and asserted again before it has run out
     - lock, counts within tolerance, codes within one of an uncut start
     - passes
   * - register writes and reads, preset codes, manual override, window exponents, enable cycled,
       recalibration request, loss cleared, manual override at a wrong band
     - reset values, write masks, read-only registers, codes driven, failure code 5
     - passes
   * - every finished search of the cases above
     - the search procedure on the logic's counts takes the same steps and keeps the same code, count and
       verdict
     - 189 searches, none differ
   * - all cases
     - failures
     - 0

The reset test reads every output bit at every falling edge of clk while reg_addr steps through all
addresses. The same run gave reset_unknowns = 0. Both figures come from the behavioural model above, not from
transistors. The bench, its two builds included, took 11 CPU-seconds.

The search test (``tests/logic_search.test``, part of ``make test``) builds the sequencer alone with
``tb/search_tb.cpp``, answers its counts from the count tables in ``tests/cases/`` and compares the measured
codes, the kept code, its count and the verdict with those of the Tcl search procedure. A count of 0 is
answered as the counter answers a window with no edge. All eleven tables, four of them with stopped codes,
give the same results, and a trim that ends on a stopped code gives failure code 2.
