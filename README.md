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
drawn first divider and the OpenROAD flow of the logic are not built yet, and `signoff/pending` lists them with
every row that waits for them.

## Results

The table below is `spec/table.md` of the sign-off run (`signoff run signoff/pll.toml`) that `.ci/run` made on a clean clone of this release before its last pending-list and documentation changes. Every measured figure comes from the schematics. Rows marked not measured wait for the model and the logic. The loop rows come from the two-run method, described in the datasheet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the bank over the tuning window | at most 15.6 | 15.201 | GHz | fast | 13.866 | 15.201 | met on the schematic |
| highest frequency of the bank over the tuning window | at least 16.4 | 17.136 | GHz | slow | 17.136 | 18.672 | met on the schematic |
| smallest overlap of adjacent band codes | at least 30 | 54.17 | % | slow | 54.17 | 68.66 | met on the schematic |
| lowest input frequency divided at the trimmed code | at most 13 | 6 | GHz | tt | 6 | 6 | met on the schematic |
| highest input frequency divided at the trimmed code | at least 19 | 25.818 | GHz | slow | 25.818 | 40 | met on the schematic |
| highest input frequency divided, stretch | at least 21 | 25.818 | GHz | slow | 25.818 | 40 | met on the schematic (stretch) |
| I/Q phase error at 8 GHz under mismatch | at most 2 | 8.4477 | deg | tt sample 7 | 0.284 | 8.4477 | missed on the schematic |
| I/Q phase error at 8 GHz at every corner | at most 2 | 0.0323 | deg | tt | 0.0179 | 0.0323 | met on the schematic |
| smallest loop bandwidth over the bands in use | at least 2.5 |  | MHz |  |  |  | not measured |
| largest loop bandwidth over the bands in use | at most 6 |  | MHz |  |  |  | not measured |
| smallest phase margin over the bands in use | at least 50 |  | deg |  |  |  | not measured |
| random jitter at the I/Q output, 10 kHz to 100 MHz, estimated | at most 1.5 |  | ps |  |  |  | not measured |
| random jitter at the I/Q output, stretch | at most 1 |  | ps |  |  |  | not measured (stretch) |
| distance of every lock point from the ends of the tuning window, over the reference range | at least 0.1 |  | V |  |  |  | not measured |
| enable to lock flag, both calibrations included | at most 20 |  | us |  |  |  | not measured |
| reference spur at the I/Q output | at most -45 | -62.65 | dBc | slow | -64.88 | -62.65 | met on the schematic |
| largest phase error over the last 20 reference cycles, typical | at most 50 | 34.399 | ps | tt | 34.399 | 34.399 | met on the schematic |
| peak-to-peak phase error over the last 20 reference cycles, typical | at most 5 | 0.138 | ps | tt | 0.138 | 0.138 | met on the schematic |
| largest phase error over the last 20 reference cycles | at most 50 | 34.399 | ps | tt | 29.226 | 34.399 | met on the schematic |
| peak-to-peak phase error over the last 20 reference cycles | at most 5 | 0.212 | ps | slow | 0.051 | 0.212 | met on the schematic |
| largest model error on the phase step, share of the step | at most 20 |  | % |  |  |  | not measured |
| power from both supplies | at most 120 | 96.64 | mW | tt | 96.64 | 96.64 | met on the schematic |
| failed checks of the self-checking logic bench | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| quality factor of the coil model at 16 GHz | at least 10, at most 12 | 11.05 |  | tt | 11.05 | 11.05 | met on the schematic |
| smallest oscillator gain at vmid over the bands the search can select, 25 % under the 300 MHz/V plan | at least 225 | 265.8 | MHz/V | fast | 265.8 | 274.2 | met on the schematic |
| largest oscillator gain at vmid over the bands the search can select, 35 % over the 300 MHz/V plan | at most 405 | 323 | MHz/V | tt | 319.1 | 323 | met on the schematic |
| feedback chain divides by 16 at 11 GHz, the fastest DIV2 input of the trim | at least 0.995, at most 1.005 | 1 |  | slow | 1 | 1 | met on the schematic |
| phase offset under which the pump's charge gain falls below half | at most 2 | 0 | ps | tt | 0 | 0 | met on the schematic |
| smaller of the UP and DN currents at vtune 0.6 V and vcc - 0.6 V, as a share of the current at vmid | at least 0.9 | 0.9822 |  | slow | 0.9822 | 0.9868 | met on the schematic |
| fewest oscillator cycles in a feedback cycle over ten reference cycles on transistors | at least 32 | 32 |  | tt | 32 | 32 | met on the schematic |
| most oscillator cycles in a feedback cycle over ten reference cycles on transistors | at most 32 | 32 |  | tt | 32 | 32 | met on the schematic |
| rise of vtune over ten reference cycles on transistors with the reference 100 ps ahead | at least 1 | 16.3 | mV | tt | 16.3 | 349.32 | met on the schematic |

## Sign-off

The project needs the `signoff` command, which judges the benches, the model and the logic against the
specification at the typical, slow and fast corners. Only SIGNOFF PASS, the last line of `signoff run`, is
signed off. Anything not met stands in `signoff/pending`, which CI prints.

The main job, the whole sign-off run:

    make netlists && signoff run signoff/pll.toml && signoff run signoff/div2iq.toml

The tests, as CI runs them:

    make test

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

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells |
| spice | the core level (`pll_core.sp`) and the coil model |
| benches | Tcl benches, their measurement library (`benches/lib`) and plot scripts |
| model | the phase-domain model, its step prediction and the phase-noise plot |
| rtl | the control logic in SystemVerilog |
| tb | the logic's Verilator bench and reset test, and the analog tables that the bench reads (`tb/tables`, made by `make tables`) |
| signoff | the configuration, the locked limits and the pending list |
| tests | tcltest and Python unittest cases of the measurement, calibration, logic and model code, their inputs in `tests/cases`, and the planted faults in `tests/faults` |
| doc | datasheet, design review table, design notes and plots |

The tools used are xschem, ngspice, Verilator, Icarus Verilog, Tcl 8.6 with tcllib, and Python 3 with NumPy and SciPy for the model and
Matplotlib for the plots. `.ci/run` installs the packages.
