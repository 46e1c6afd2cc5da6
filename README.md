# MEESA

MEESA is a 0.60 V switched-capacitor bandgap reference for the transceiver of a
low-power radio chip on SKY130. It runs from a 1.62 to 1.98 V rail on the chip's
100 kHz clock, draws 6.15 uA at tt against a 9 uA limit, and drives the
synthesizer bias and the receive ADC (2 pF) from a held output. A single substrate
pnp is biased in turn at 8I and I by switched, cascoded PMOS sources. Four MIM
capacitors store VBE and the difference in VBE (54 mV at 27 C), apply a gain of
about ten to the difference and scale the sum to 0.60 V. The current is from the CI
run below and the difference in VBE from the pnp bench (`signoff sim
signoff/meesa.toml pnp`), both on the schematic. The core has no resistor. An offset-cancelling op-amp moves the charge of
each six-period cycle to its output, which a hold capacitor samples at the end of
the cycle.

```
            VBP, VBPC           VCM
  bias  ----------+-----------+----------------+
                  |           |                |
                  v           v                |
  EN --> sequencer --> core: pnp, 8 sources,   |
  CLK       |          C1..C4, switches        |
            |            X |  ^ O              |
            |              v  |                |
            |          op-amp (+ at VCM) ------+
            |                 | O
            +---- HOLD -----> hold --> VREF (2 pF)
            +---- READY
```

## Results

Figures come from the CI run of 2026-12-24 (`signoff run signoff/meesa.toml`,
whole, in `.ci/run` on a fresh clone), simulated on the transistor-level schematic
with the synthesised sequencer. No layout is drawn yet, so no figure comes from an
extracted layout. The worst corner is over tt (1.8 V, 27 C), ss (1.62 V, -40 C)
and ff (1.98 V, 85 C).

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| function_typical | 0.588 to 0.612 V | 0.59986 V | tt alone | top |
| vref | 0.588 to 0.612 V | 0.59986 V | 0.59867 V (ss) | top |
| tc | at most 60 ppm/C (30 stretch) | 16.7 ppm/C | 17.6 ppm/C (ss) | tc |
| sigma | at most 5 mV (3 stretch) | 1.36 mV, 30 samples | tt alone | mc |
| line | at most 3 mV | 0.95 mV | 1.05 mV (ff) | line |
| ripple | at most 2 mV peak to peak | 0.33 mV | 0.49 mV (ff) | top |
| settling | at most 25 periods | 13.2 periods | 17.8 periods (ss, the row's corner) | top |
| supply_current | at most 9 uA | 6.15 uA | tt alone | top |
| stability | at least 45 deg | 69.6 deg | 69.6 deg (tt) | loop |
| startup | at most 20 us | 7.6 us | 9.5 us (ss) | startup |
| model | at most 2 mV | not built | | |
| sequencer_bench, sequencer_reset | no failure, no unknown output | not built | | |
| setup_slack, hold_slack, routing | slack at least 0 ns, no violation | not built | | |

The settling figure at tt is the top bench's printout at tt, which no row reads.
The rows that are not built stand on the open-items list, `signoff/pending`, with
the parts of the design that are still to come.

The top bench also prints each block's average supply current at tt: 3.01 uA in
the op-amp, 2.12 uA in the core, 1.00 uA in the bias and 0.03 uA in the sequencer.
In the top bench at ss the first hold update is wrong, because the bias and the op-amp's common-mode
voltage are still settling when it is sampled; the output is right from the third
update on, well inside the settling row.

| bench | what it runs | time a run, one thread |
|---|---|---|
| top | whole reference from EN, five cycles (315 us) | 66 to 84 s |
| tc | two cycles from the running reference, five temperatures | 149 to 175 s |
| line | two cycles from the running reference, two supplies | 38 to 40 s |
| mc | two cycles from the running reference, one sample | 22 to 42 s |
| loop, startup | loop gain through the real switches; bias start-up | 2 s or less |

Times are wall-clock times of the CI run above, with up to eight runs sharing the
machine. The whole `make test` took 293 s. The tc bench is over the one-minute aim for a
short bench, and stands on the open-items list for it.

## Use

Run the whole reference from enable at one corner and temperature, and print its
figures:

    make sim CORNER=tt TEMP=27

Run the tests (the sequencer's synthesis, the unit tests, and `signoff run` on each
configuration in `signoff/`):

    make test

`make test` needs `signoff`, the sign-off command installed on the design machines.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands on the open-items list, `signoff/pending`,
which `make test` prints. Other tools: ngspice 45, yosys with `read_slang`, Python 3
and the sky130A PDK under `PDK_ROOT`.

## Files

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `meesa_top.sp` |
| `rtl/` | the sequencer, its synthesis script and the netlist writer |
| `benches/` | ngspice testbenches, one a figure group |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review table and the design notes |
| `tests/` | unit tests, their inputs and the planted faults |
