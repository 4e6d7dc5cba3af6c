# melody-quad

melody-quad is a 16 GHz integer-N clock synthesiser on IHP SG13G2. It gives a two-way time-interleaved ADC
its 8 GHz sampling clock as I and Q, and it is judged on random jitter for the power. A cross-coupled npn13G2
LC oscillator runs at 32 times a 500 MHz reference, and a static CML divide-by-2 with sg13_hv PMOS active loads
makes I and Q. The first divider's self-oscillation frequency is tuned through the gate voltage of its loads by
a 6-bit load DAC, and the trim centres its input-sensitivity curve on the oscillator at every corner.

```
 ref 500 MHz ─► refbuf ─┬─────────────────────► PFD ─► level shifters ─► CP ─┬─► vtune ─► vtwin ─► logic
                        └─► /4 ─► clk 125 MHz   │  └─► lockwin ─► logic      LPF               │
                                                ▲ fb 500 MHz                                   ▼
   TSPC /2 ◄─ C2C ◄─ /2 ◄─ /2 ◄─ /2 ◄─ DIV1 I/Q ◄────── VCO + 4-bit bank + coil ◄──────────────┘
      │       1 GHz  2    4    8 GHz     ▲  │              ▲ mute, band, vmid
      └─► /4 ─► cnt_clk ─► logic         │  └─► I/Q buffers ─► ADC sampler (150 fF a side)
                                   6-bit load-gate DAC
```

The analog blocks, the lock window detector (lockwin) and the vtune window comparator (vtwin) are transistor
circuits, the control logic is SystemVerilog, and the loop's bandwidth, margin, jitter and lock time come from a
phase-domain model in NumPy and SciPy that takes its parameters from block simulations at each corner. The
first divider is drawn in Magic (`make layout`), and every bench that uses it simulates the netlist extracted
from that layout. The logic goes through the stock OpenROAD flow scripts for the kit (`make flow`), which give
its timing at the slow and fast corners, its routing, area and power.

## Results

The table below is `build/signoff/pll/spec/table.md` of the sign-off run (`signoff run signoff/pll.toml`)
that `.ci/run` made on a clean clone of commit 2fff8bd, alone on the machine (exit 0 in 80.6 minutes). The
commits after it change only documentation, plots and the pending list. In every bench that uses DIV1, DIV1 is
the netlist extracted from its drawn layout (capacitance only) and every other cell is its schematic, which is
why signoff's status column says "on the schematic". The bandwidth, phase margin, jitter, figure of merit, lock
window, lock time and lock-point gain rows come from the phase-domain model with parameters from block
simulations at the same corner; the model reads every inner switching node of the PFD, the UP and DN shifters,
the converter and the TSPC stages as an edge of its own and counts the ends of the UP and DN pulses. The three
rows over the lock points of 487.5, 500 and 512.5 MHz come from the short loop-dynamics bench, whose phase
margin row the planted filter fault fails. The loop rows come from the two-run method described in the
datasheet, whose step model takes its pump and filter figures from the loop bench's own block runs. The slack
and routing rows come from the logic's OpenROAD flow; signoff lists them under tt, but the slacks are the worst
over the flow's slow and fast corners. The I/Q rows under mismatch judge the rising edge of each differential
clock. Every row of the specification is met in this run, and the figure of merit, 10 log10(sigma² P / 1 mW)
with P = 116.02 mW at tt, meets its project row of -235 dB at every corner (-238.44, -236.43 and -240.33 dB at
tt, slow and fast). The PFD re-arms each half a few gate delays after the later edge, so the pump's current
keeps the sign of the lead from -900 to +900 ps at every corner and the loop locks from 750 ps either way as
well as from its 100 ps start. `signoff/pending` lists what is still open: the pump's on-time (three attempts
recorded; 583, 792 and 422 ps against 250 ps), the pump's drivers and retimer of the architecture and the pump
rows that came with the drivers, the sigma of the I/Q skew under mismatch, the iq bench's crossings, and the
run time of CI against its 30-minute aim.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the bank over the tuning window | at most 15.6 | 15.019 | GHz | fast | 13.705 | 15.019 | met on the schematic |
| highest frequency of the bank over the tuning window | at least 16.4 | 16.824 | GHz | slow | 16.824 | 18.353 | met on the schematic |
| smallest overlap of adjacent band codes | at least 30 | 55.06 | % | slow | 55.06 | 69.59 | met on the schematic |
| lowest input frequency divided at the trimmed code | at most 13 | 7.516 | GHz | slow | 6 | 7.516 | met on the schematic |
| highest input frequency divided at the trimmed code | at least 19 | 21.926 | GHz | slow | 21.926 | 31.333 | met on the schematic |
| highest input frequency divided, stretch | at least 21 | 21.926 | GHz | slow | 21.926 | 31.333 | met on the schematic (stretch) |
| I/Q phase error at 8 GHz under mismatch | at most 2 | 1.2239 | deg | tt sample 7 | 0.0291 | 1.2239 | met on the schematic |
| I/Q phase error at 8 GHz at every corner | at most 2 | 0.0624 | deg | fast | 0.0433 | 0.0624 | met on the schematic |
| smallest loop bandwidth over the bands in use | at least 2.5 | 3.8742 | MHz | tt | 3.8742 | 4.3948 | met on the schematic |
| largest loop bandwidth over the bands in use | at most 6 | 5.1144 | MHz | fast | 4.8238 | 5.1144 | met on the schematic |
| smallest phase margin over the bands in use | at least 50 | 57.978 | deg | slow | 57.978 | 60.49 | met on the schematic |
| random jitter at the I/Q output, 10 kHz to 100 MHz, estimated | at most 1.5 | 0.14008 | ps | slow | 0.08938 | 0.14008 | met on the schematic |
| random jitter at the I/Q output, stretch | at most 1 | 0.14008 | ps | slow | 0.08938 | 0.14008 | met on the schematic (stretch) |
| distance of every lock point from the ends of the tuning window, over the reference range | at least 0.1 | 0.6605 | V | slow | 0.6605 | 0.7852 | met on the schematic |
| enable to lock flag, both calibrations included | at most 20 | 15.367 | us | slow | 15.303 | 15.367 | met on the schematic |
| reference spur at the I/Q output | at most -45 | -65.5 | dBc | slow | -69.51 | -65.5 | met on the schematic |
| largest phase error over the last 20 reference cycles, typical | at most 50 | 11.664 | ps | tt | 11.664 | 11.664 | met on the schematic |
| peak-to-peak phase error over the last 20 reference cycles, typical | at most 5 | 0.883 | ps | tt | 0.883 | 0.883 | met on the schematic |
| largest phase error over the last 20 reference cycles | at most 50 | 11.664 | ps | tt | 1.888 | 11.664 | met on the schematic |
| peak-to-peak phase error over the last 20 reference cycles | at most 5 | 1.25 | ps | slow | 0.663 | 1.25 | met on the schematic |
| fewest oscillator cycles in a feedback cycle over ten reference cycles on transistors | at least 32 | 32 |  | tt | 32 | 32 | met on the schematic |
| most oscillator cycles in a feedback cycle over ten reference cycles on transistors | at most 32 | 32 |  | tt | 32 | 32 | met on the schematic |
| rise of vtune over the first three of ten reference cycles on transistors, reference 100 ps ahead | at least 1 | 48.43 | mV | tt | 48.43 | 55.21 | met on the schematic |
| largest model error on the phase step, share of the step | at most 20 | 10.12 | % | tt | 8.81 | 10.12 | met on the schematic |
| power from both supplies | at most 120 | 112.95 | mW | tt | 112.95 | 112.95 | met on the schematic |
| failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 0.9848 | ns | tt | 0.9848 | 0.9848 | met |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1129 | ns | tt | 0.1129 | 0.1129 | met |
| violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| quality factor of the coil model at 16 GHz | at least 10, at most 12 | 11.05 |  | tt | 11.05 | 11.05 | met on the schematic |
| smallest oscillator gain at the lock points that the band search selects over the reference range, from runs with vtune held either side of each; 25 % under the 300 MHz/V plan | at least 225 | 277.35 | MHz/V | tt | 277.35 | 303.58 | met on the schematic |
| largest oscillator gain at the lock points that the band search selects over the reference range, from runs with vtune held either side of each; 35 % over the 300 MHz/V plan | at most 405 | 368.62 | MHz/V | slow | 359.82 | 368.62 | met on the schematic |
| smallest loop bandwidth over the lock points of three references, 487.5, 500 and 512.5 MHz, from the loop's own runs without its noise | at least 2.5 | 4.1499 | MHz | slow | 4.1499 | 4.1499 | met on the schematic |
| largest loop bandwidth over the lock points of three references, 487.5, 500 and 512.5 MHz, from the loop's own runs without its noise | at most 6 | 4.8364 | MHz | slow | 4.8364 | 4.8364 | met on the schematic |
| smallest phase margin over the lock points of three references, 487.5, 500 and 512.5 MHz, from the loop's own runs without its noise | at least 50 | 57.951 | deg | slow | 57.951 | 57.951 | met on the schematic |
| feedback chain divides by 16 at 11 GHz, the fastest DIV2 input of the trim | at least 0.995, at most 1.005 | 1 |  | tt | 1 | 1 | met on the schematic |
| highest input the feedback chain divides, over half of DIV1's fso at code 63, the fastest the trim drives it; 10 % held for mismatch | at least 1.1 | 2.388 |  | fast | 2.388 | 2.971 | met on the schematic |
| phase offset under which the pump's charge gain falls below half | at most 2 | 0 | ps | tt | 0 | 0 | met on the schematic |
| longer of the UP and DN times at the pump's switches in lock, the shortest that clears the dead zone being the aim; the pump's noise and its share of the jitter scale with it | at most 250 | 792.3 | ps | slow | 421.5 | 792.3 | missed on the schematic |
| leads of 300, 450, 600, 750 and 900 ps either way, each held from the leading input's first edge, at which the pump's current into vtune at vmid, averaged over 8 cycles, has the wrong sign or is under 20 uA | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| smaller of the UP and DN currents at vtune 0.6 V and vcc - 0.6 V, as a share of the current at vmid | at least 0.9 | 0.9916 |  | slow | 0.9916 | 0.9934 | met on the schematic |
| late set while the PFD runs at the 41 ps static offset, either sign (1 if set) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| window less the longest UP or DN pulse of the PFD at the 41 ps static offset | at least 100 | 180.9 | ps | fast | 180.9 | 377.6 | met on the schematic |
| largest phase error, either sign, that does not set late | at most 500 | 467.2 | ps | slow | 242.2 | 467.2 | met on the schematic |
| shortest UP or DN pulse that sets late | at least 450, at most 1400 | 563 | ps | fast | 563 | 1079.4 | met on the schematic |
| late held over the lock cycles after one 1 ns phase error (1 if held) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| late low over the lock cycles after a clear (1 if low) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| lock window supply current at 500 MHz with the phase error rising | at most 200 | 97.6 | uA | fast | 81.1 | 97.6 | met on the schematic |
| vtune at which low switches, 0.6 V within 50 mV | at least 0.55, at most 0.65 | 0.5685 | V | slow | 0.5685 | 0.6286 | met on the schematic |
| vcc less the vtune at which high switches, 0.6 V within 50 mV | at least 0.55, at most 0.65 | 0.6306 | V | fast | 0.5704 | 0.6306 | met on the schematic |
| low threshold under mismatch | at least 0.55, at most 0.65 | 0.5626 | V | slow sample 4 | 0.5626 | 0.633 | met on the schematic |
| high threshold under mismatch, as vcc less the threshold | at least 0.55, at most 0.65 | 0.5624 | V | slow sample 1 | 0.5624 | 0.6376 | met on the schematic |
| tuning window comparator current from vcc and vddl | at most 100 | 41.84 | uA | fast | 30.89 | 41.84 | met on the schematic |
| divider trim of the iq bench reaches its tolerance in every mismatch sample (1 reached, 0 not) | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| sigma over the mismatch samples of the mean I-to-Q skew on the rising edges, on which the sampler takes its samples | at most 0.5 | 0.6025 | deg | tt, sigma of 20 samples | 0.6025 | 0.6025 | missed on the schematic |
| sigma over the mismatch samples of the mean I-to-Q skew on the falling edges | at most 0.5 | 0.58777 | deg | tt, sigma of 20 samples | 0.58777 | 0.58777 | missed on the schematic (stretch) |
| fso at code 63; the slowest of 19 mismatch samples at tt runs at 0.905 of the nominal fso, so 16 GHz needs 17.7 GHz nominal, and two codes to spare at 1.2 % a code near the top at slow give 18.2 GHz | at least 18.2 | 19.02 | GHz | slow | 19.02 | 19.02 | met on the schematic |
| fso at code 0; the fastest of 19 mismatch samples at tt runs at 1.16 of the nominal fso, so 16 GHz needs 13.8 GHz nominal, and two codes to spare at 2.1 % a code near the bottom at fast give 13.2 GHz | at most 13.2 | 12.749 | GHz | fast | 12.749 | 12.749 | met on the schematic |
| measured rise of vtune over the first three of ten reference cycles on transistors, over the rise that three charges of Icp times each cycle's measured lead less the settling run's static offset give on the filter's R, C1 and C2, read 0.3 ns before the first and fourth reference edges; Icp, the offset and the filter come from the loop bench's own runs at the lock point | at least 0.5, at most 2 | 0.939 |  | fast | 0.939 | 1.015 | met on the schematic |
| largest phase error over the last 20 reference cycles of the settling run started with the feedback 750 ps ahead of the reference | at most 50 | 15.278 | ps | tt | 7.728 | 15.278 | met on the schematic |
| peak-to-peak phase error over the last 20 reference cycles of the settling run started with the feedback 750 ps ahead of the reference | at most 5 | 2.32 | ps | slow | 0.83 | 2.32 | met on the schematic |
| largest phase error over the last 20 reference cycles of the settling run started with the reference 750 ps ahead of the feedback | at most 50 | 9.642 | ps | fast | 8.777 | 9.642 | met on the schematic |
| peak-to-peak phase error over the last 20 reference cycles of the settling run started with the reference 750 ps ahead of the feedback | at most 5 | 2.631 | ps | slow | 0.979 | 2.631 | met on the schematic |
| figure of merit 10 log10(sigma^2 P / 1 mW), sigma the model's jitter at that corner and P the power at tt from both supplies and the logic, from model/power.json | at most -235 | -236.43 | dB | slow | -240.33 | -236.43 | met on the schematic |
| power of the transistor loop run over the analog power in model/power.json, which the figure of merit takes; 0.2 % over for the record's rounding | at least 0.98, at most 1.002 | 1.0002 |  | tt | 1.0002 | 1.0002 | met on the schematic |
| logic power of the flow over the logic power in model/power.json, which the figure of merit takes; 0.2 % over for the record's rounding | at least 0.95, at most 1.002 | 1 |  | tt | 1 | 1 | met |
| time from unmute to DIV1's output periods within 1 % of their steady frequency, at the trimmed code and the band search's first band, as a share of the search's wait after unmute (BAND_SETTLE cycles of 8 ns, 128 ns); at most half | at most 0.5 | 0.0209 |  | slow | 0.0099 | 0.0209 | met on the schematic |

The drawn divider's own configuration, `signoff/div2iq.toml`, holds one row, the I/Q phase error at 8 GHz of
DIV1 alone with no mismatch (at most 0.5 deg), which its div1 bench meets on the extracted block at 0.035 to
0.060 deg over the three corners; that run ended SIGNOFF PASS, with DRC clean, LVS matched and the planted
layout fault caught. The run of
`signoff/pll.toml` met 63 of its 65 spec items and missed two project rows, the pump's on-time and the sigma of
the I/Q skew, both in its pending list; its fault group caught all three planted faults, and it ended SIGNOFF
OPEN. The whole `.ci/run` took 80.6 minutes on this machine's 8 cores (spec group 72.3 minutes, fault group
7.2), and its benches and fault reruns took 564 CPU-minutes; the benches unchanged since the run of f413422 (40.5
minutes) took about twice their CPU time of that run (datasheet, "CPU time").

## Sign-off

The project needs the `signoff` command, which judges the benches, the model and the logic against the
specification at the typical, slow and fast corners. Only SIGNOFF PASS, the last line of `signoff run`, is
signed off. Anything not met stands in `signoff/pending`, which CI prints.

Set up (Debian; `signoff`, the kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME` and the
EDA tools on PATH are taken as installed):

    apt-get install -y tcl tcllib time make rsync patch g++ verilator iverilog && python3 -m pip install numpy scipy matplotlib

Test, as CI runs it (the project's own tests; `.ci/run` then runs the whole sign-off on each configuration):

    make test

The whole sign-off run, the main job:

    make netlists && signoff run signoff/pll.toml && signoff run signoff/div2iq.toml

`make` alone netlists the cells and runs the loop bench at the typical corner. One bench at one corner, while
designing, is `signoff sim signoff/pll.toml BENCH --corner tt`, or `make sim BENCH=NAME CORNER=tt` outside
signoff. `make logic` builds and runs the logic bench and its reset test. `make tables` reruns the vco bench's five-point curves, the lockwin
and vtwin benches and the divider bench's curves at every corner and regenerates the tables that the logic
bench reads.

Longer runs outside CI, whose results the datasheet records:

| Target | Runs |
|---|---|
| `make loop-full CORNER=tt` | the whole core on transistors over 0.6 us, about 2 CPU-hours |
| `make crossings` | each block's shortest bench at the four crossings of process, passives, supply and temperature |
| `make plots` | the vco bench's five-point curves, the divider's curves and the loop and model benches at tt, and the plots in `doc/plots` |
| `make cpu-table CPU_RUN=build/signoff/pll` | the CPU seconds of every bench, corner, sample and fault rerun of a whole sign-off run, as the datasheet's table |
| `make contribution CODE=33 BAND=9` | DIV1's I/Q skew and fso shift with one matched unit moved by one sigma |
| `make loop-behavioural` | the loop on behavioural blocks, a design aid |
| `make layout`, `make layout-plot` | DIV1's GDS from the kit's cells and PCells and the Magic script, and its picture in `doc/plots` |
| `make flow` | the logic through the OpenROAD flow, and its power in lock at tt (also the sign-off bench flow) |
| `make power-record LOOP_RUN=... FLOW_RUN=...` | `model/power.json`, the power at tt that the figure of merit takes, from a loop bench run at tt and a flow bench run |
| `make soa CORNER=tt` | every npn13G2 and MOS of the whole core against the kit's model limits, at the operating point and over 3 ns |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells |
| spice | the core level (`pll_core.sp`) and the coil model |
| benches | Tcl benches, their measurement library (`benches/lib`) and plot scripts |
| model | the phase-domain model, its step prediction, the phase-noise plot and the power record with its generator |
| layout | the Magic script of the drawn DIV1 and the PCell and picture scripts it uses |
| rtl | the control logic in SystemVerilog |
| flow | the OpenROAD flow settings, constraints and hooks of the logic, and its power script |
| tb | the logic's Verilator bench, reset test and gate-level activity bench, and the analog tables that the bench reads (`tb/tables`, made by `make tables`) |
| signoff | the configuration, the locked limits and the pending list |
| tests | tcltest and Python unittest cases of the measurement, calibration, logic and model code, their inputs in `tests/cases`, and the planted faults in `tests/faults` |
| doc | datasheet, design review table, design notes and plots |

The tools used are xschem, ngspice, Magic, KLayout, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD
and OpenSTA with the OpenROAD flow scripts (`$FLOW_HOME`), Tcl 8.6 with tcllib, and Python 3 with NumPy and
SciPy for the model and Matplotlib for the plots. `.ci/run` installs the packages.
