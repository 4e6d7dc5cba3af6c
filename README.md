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
that `.ci/run` made on a clean clone of commit ce7173e, the last commit that changed a circuit, bench, model or the
logic's flow; the commits after it change only documentation and `signoff/pending`. In every bench
that uses DIV1, DIV1 is the netlist extracted from its drawn layout (capacitance only) and every other cell is
its schematic, which is why signoff's status column says "on the schematic". The bandwidth, phase margin,
jitter, lock window and lock time rows come from the phase-domain model with parameters from block simulations
at the same corner. The loop rows come from the two-run method, described in the datasheet, which also records
the whole transistor loop run once at each corner outside CI. The slack and routing rows come from the logic's
OpenROAD flow; signoff lists them under tt, but the slacks are the worst over the flow's slow and fast corners. `signoff/pending` lists every row not met and every part not built: one row of the
specification, the I/Q error under mismatch, is missed after three recorded attempts.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the bank over the tuning window | at most 15.6 | 15.016 | GHz | fast | 13.7 | 15.016 | met on the schematic |
| highest frequency of the bank over the tuning window | at least 16.4 | 16.829 | GHz | slow | 16.829 | 18.359 | met on the schematic |
| smallest overlap of adjacent band codes | at least 30 | 54.71 | % | slow | 54.71 | 69.22 | met on the schematic |
| lowest input frequency divided at the trimmed code | at most 13 | 8.141 | GHz | slow | 6 | 8.141 | met on the schematic |
| highest input frequency divided at the trimmed code | at least 19 | 21.447 | GHz | slow | 21.447 | 30.748 | met on the schematic |
| highest input frequency divided, stretch | at least 21 | 21.447 | GHz | slow | 21.447 | 30.748 | met on the schematic (stretch) |
| I/Q phase error at 8 GHz under mismatch | at most 2 | 2.0376 | deg | tt sample 9 | 0.0544 | 2.0376 | missed on the schematic |
| I/Q phase error at 8 GHz at every corner | at most 2 | 0.1695 | deg | slow | 0.0994 | 0.1695 | met on the schematic |
| smallest loop bandwidth over the bands in use | at least 2.5 | 3.6184 | MHz | fast | 3.6184 | 4.7057 | met on the schematic |
| largest loop bandwidth over the bands in use | at most 6 | 5.5544 | MHz | slow | 4.3329 | 5.5544 | met on the schematic |
| smallest phase margin over the bands in use | at least 50 | 53.442 | deg | slow | 53.442 | 58.667 | met on the schematic |
| random jitter at the I/Q output, 10 kHz to 100 MHz, estimated | at most 1.5 | 0.34015 | ps | slow | 0.24375 | 0.34015 | met on the schematic |
| random jitter at the I/Q output, stretch | at most 1 | 0.34015 | ps | slow | 0.24375 | 0.34015 | met on the schematic (stretch) |
| distance of every lock point from the ends of the tuning window, over the reference range | at least 0.1 | 0.6511 | V | slow | 0.6511 | 0.8338 | met on the schematic |
| enable to lock flag, both calibrations included | at most 20 | 15.24 | us | tt | 15.198 | 15.24 | met on the schematic |
| reference spur at the I/Q output | at most -45 | -62.86 | dBc | slow | -64.75 | -62.86 | met on the schematic |
| largest phase error over the last 20 reference cycles, typical | at most 50 | 10.089 | ps | tt | 10.089 | 10.089 | met on the schematic |
| peak-to-peak phase error over the last 20 reference cycles, typical | at most 5 | 2.388 | ps | tt | 2.388 | 2.388 | met on the schematic |
| largest phase error over the last 20 reference cycles | at most 50 | 22.12 | ps | slow | 10.089 | 22.12 | met on the schematic |
| peak-to-peak phase error over the last 20 reference cycles | at most 5 | 2.945 | ps | slow | 1.739 | 2.945 | met on the schematic |
| fewest oscillator cycles in a feedback cycle over ten reference cycles on transistors | at least 32 | 32 |  | tt | 32 | 32 | met on the schematic |
| most oscillator cycles in a feedback cycle over ten reference cycles on transistors | at most 32 | 32 |  | tt | 32 | 32 | met on the schematic |
| rise of vtune over the first three of ten reference cycles on transistors, reference 100 ps ahead | at least 1 | 47.39 | mV | tt | 47.39 | 73.46 | met on the schematic |
| largest model error on the phase step, share of the step | at most 20 | 18.77 | % | slow | 5.88 | 18.77 | met on the schematic |
| power from both supplies | at most 120 | 106.1 | mW | tt | 106.1 | 106.1 | met on the schematic |
| failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 0.9043 | ns | tt | 0.9043 | 0.9043 | met |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1139 | ns | tt | 0.1139 | 0.1139 | met |
| violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| quality factor of the coil model at 16 GHz | at least 10, at most 12 | 11.05 |  | tt | 11.05 | 11.05 | met on the schematic |
| smallest oscillator gain at vmid over the bands the search can select, 25 % under the 300 MHz/V plan | at least 225 | 299.5 | MHz/V | slow | 299.5 | 306.2 | met on the schematic |
| largest oscillator gain at vmid over the bands the search can select, 35 % over the 300 MHz/V plan | at most 405 | 368.5 | MHz/V | slow | 351 | 368.5 | met on the schematic |
| feedback chain divides by 16 at 11 GHz, the fastest DIV2 input of the trim | at least 0.995, at most 1.005 | 1 |  | slow | 1 | 1 | met on the schematic |
| highest input the feedback chain divides, over half of DIV1's fso at code 63, the fastest the trim drives it; 10 % held for mismatch | at least 1.1 | 2.187 |  | slow | 2.187 | 2.382 | met on the schematic |
| phase offset under which the pump's charge gain falls below half | at most 2 | 0 | ps | tt | 0 | 0 | met on the schematic |
| smaller of the UP and DN currents at vtune 0.6 V and vcc - 0.6 V, as a share of the current at vmid | at least 0.9 | 0.9827 |  | slow | 0.9827 | 0.9847 | met on the schematic |
| late set while the PFD runs at the 41 ps static offset, either sign (1 if set) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| window less the longest UP or DN pulse of the PFD at the 41 ps static offset | at least 100 | 165.1 | ps | fast | 165.1 | 341.3 | met on the schematic |
| largest phase error, either sign, that does not set late | at most 500 | 417.2 | ps | slow | 229.7 | 417.2 | met on the schematic |
| shortest UP or DN pulse that sets late | at least 450, at most 1400 | 570.1 | ps | fast | 570.1 | 1104 | met on the schematic |
| late held over the lock cycles after one 1 ns phase error (1 if held) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| late low over the lock cycles after a clear (1 if low) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| lock window supply current at 500 MHz with the phase error rising | at most 200 | 95.2 | uA | fast | 78.6 | 95.2 | met on the schematic |
| vtune at which low switches, 0.6 V within 50 mV | at least 0.55, at most 0.65 | 0.5685 | V | slow | 0.5685 | 0.6286 | met on the schematic |
| vcc less the vtune at which high switches, 0.6 V within 50 mV | at least 0.55, at most 0.65 | 0.6306 | V | fast | 0.5704 | 0.6306 | met on the schematic |
| low threshold under mismatch | at least 0.55, at most 0.65 | 0.5602 | V | slow sample 3 | 0.5602 | 0.6355 | met on the schematic |
| high threshold under mismatch, as vcc less the threshold | at least 0.55, at most 0.65 | 0.6388 | V | fast sample 1 | 0.5638 | 0.6388 | met on the schematic |
| tuning window comparator current from vcc and vddl | at most 100 | 41.84 | uA | fast | 30.89 | 41.84 | met on the schematic |
| divider trim of the iq bench reaches its tolerance in every mismatch sample (1 reached, 0 not) | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| fso at code 63; the slowest of 19 mismatch samples at tt runs at 0.905 of the nominal fso, so 16 GHz needs 17.7 GHz nominal, and two codes to spare at 1.2 % a code near the top at slow give 18.2 GHz | at least 18.2 | 18.286 | GHz | slow | 18.286 | 18.286 | met on the schematic |
| fso at code 0; the fastest of 19 mismatch samples at tt runs at 1.16 of the nominal fso, so 16 GHz needs 13.8 GHz nominal, and two codes to spare at 2.1 % a code near the bottom at fast give 13.2 GHz | at most 13.2 | 11.997 | GHz | fast | 11.997 | 11.997 | met on the schematic |
| measured rise of vtune over the first three of ten reference cycles on transistors, over the rise that three charges of Icp times each cycle's measured lead give on the filter's R, C1 and C2, read 0.3 ns before the first and fourth reference edges; Icp and the filter come from the loop bench's own runs at the lock point | at least 0.5, at most 2 | 1.82 |  | slow | 0.929 | 1.82 | met on the schematic |

The drawn divider's own configuration, `signoff/div2iq.toml`, holds one row, the I/Q phase error at 8 GHz of
DIV1 alone with no mismatch (at most 0.5 deg), which its div1 bench meets on the extracted block at 0.10 to
0.15 deg over the three corners; that run ended SIGNOFF PASS, with DRC clean, LVS matched and the planted
layout fault caught. The run of `signoff/pll.toml` ended SIGNOFF OPEN: everything that failed is on the pending
list.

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
signoff. `make logic` builds and runs the logic bench and its reset test. `make tables` reruns the vco, lockwin
and vtwin benches and the divider bench's curves at every corner and regenerates the tables that the logic
bench reads.

Longer runs outside CI, whose results the datasheet records:

| Target | Runs |
|---|---|
| `make loop-full CORNER=tt` | the whole core on transistors over 0.6 us, about 2 CPU-hours |
| `make crossings` | each block's shortest bench at the four crossings of process, passives, supply and temperature |
| `make plots` | the vco, divider, loop and model benches at tt, and the plots in `doc/plots` |
| `make contribution CODE=32 BAND=8` | DIV1's I/Q skew and fso shift with one matched unit moved by one sigma |
| `make loop-behavioural` | the loop on behavioural blocks, a design aid |
| `make layout`, `make layout-plot` | DIV1's GDS from the kit's cells and PCells and the Magic script, and its picture in `doc/plots` |
| `make flow` | the logic through the OpenROAD flow, and its power in lock at tt (also the sign-off bench flow) |
| `make soa CORNER=tt` | every npn13G2 and MOS of the whole core against the kit's model limits, at the operating point and over 3 ns |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells |
| spice | the core level (`pll_core.sp`) and the coil model |
| benches | Tcl benches, their measurement library (`benches/lib`) and plot scripts |
| model | the phase-domain model, its step prediction and the phase-noise plot |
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
