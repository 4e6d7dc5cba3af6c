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

The analog blocks are transistor circuits. The control logic, the lock window detector (lockwin), the vtune
window comparator (vtwin), the phase-domain model and the drawn first divider are not built yet, and
`signoff/pending` lists them with every row that waits for them.

## Results

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command, which judges the benches, the model and the logic against the
specification at the typical, slow and fast corners. Only SIGNOFF PASS, the last line of `signoff run`, is
signed off. Anything not met stands in `signoff/pending`, which CI prints.

The main job, the whole sign-off run:

    make netlists && signoff run signoff/pll.toml

The tests, as CI runs them:

    make test

`make` alone netlists the cells and runs the loop bench at the typical corner. One bench at one corner, while
designing, is `signoff sim signoff/pll.toml BENCH --corner tt`, or `make sim BENCH=NAME CORNER=tt` outside
signoff.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells |
| spice | the core level (`pll_core.sp`) and the coil model |
| benches | Tcl benches, their measurement library (`benches/lib`) and plot scripts |
| signoff | the configuration, the locked limits and the pending list |
| tests | tcltest cases of the measurement and calibration code, with their inputs in `tests/cases` |
| doc | datasheet, design review table, design notes and plots |

The tools used are xschem, ngspice, Tcl 8.6 with tcllib, and Python 3 with NumPy, SciPy and Matplotlib for
the plots. `.ci/run` installs the packages.
