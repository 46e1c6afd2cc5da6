# MEESA

MEESA is a 0.60 V switched-capacitor bandgap reference for the transceiver of a
low-power radio chip on SKY130. It runs from a 1.62 to 1.98 V rail on the chip's
100 kHz clock, draws 6.25 uA at tt against a 9 uA limit, and drives the
synthesizer bias and the receive ADC (2 pF) from a held output. A single substrate
pnp is biased in turn at 8I and I by switched, cascoded PMOS sources. Four MIM
capacitors store VBE and the difference in VBE (54 mV at 27 C), apply a gain of
about ten to the difference and scale the sum to 0.60 V. The current is from the CI
run below and the difference in VBE from the pnp bench (`signoff sim
signoff/meesa.toml pnp`), both on the schematic. The core has no resistor. An offset-cancelling op-amp moves the charge of
each six-period cycle to its output, which a hold capacitor samples at the end of
the cycle. A power-on reset holds the sequencer in reset until the supply is up, so
EN may already be high at power-up.

```
            VBP, VBPC           VCM
  bias  ----------+-----------+----------------+
                  |           |                |
                  v           v                |
  EN --> sequencer --> core: pnp, 8 sources,   |
  CLK    ^  |          C1..C4, switches        |
  POR ---+  |            X |  ^ O              |
            |              v  |                |
            |          op-amp (+ at VCM) ------+
            |                 | O
            +---- HOLD -----> hold --> VREF (2 pF)
            +---- READY
```

## Results

Figures come from the CI run of 2026-12-25 (`signoff run signoff/meesa.toml`,
whole, in `.ci/run` on a fresh clone), simulated on the transistor-level schematic
with the synthesised sequencer. No layout is drawn yet, so no figure comes from an
extracted layout. The worst corner is over tt (1.8 V, 27 C), ss (1.62 V, -40 C)
and ff (1.98 V, 85 C).

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| function_typical | 0.588 to 0.612 V | 0.59945 V | tt alone | top |
| vref | 0.588 to 0.612 V | 0.59945 V | 0.59753 V (ff) | top |
| tc | at most 60 ppm/C (30 stretch) | 19.9 ppm/C | 22.1 ppm/C (ff) | tc |
| sigma | at most 5 mV (3 stretch) | 1.68 mV, 30 samples | tt alone | mc |
| line | at most 3 mV | 0.36 mV | 0.44 mV (ff) | line |
| ripple | at most 2 mV peak to peak | 0.32 mV | 0.49 mV (ff) | top |
| settling | at most 25 periods | 15.2 periods | 15.2 periods (ss, the row's corner) | top |
| supply_current | at most 9 uA | 6.25 uA | tt alone | top |
| stability | at least 45 deg | 69.2 deg | 68.4 deg (ff) | loop |
| startup | at most 20 us | 8.6 us | 10.1 us (ss) | startup |
| model | at most 2 mV | not built | | |
| sequencer_bench, sequencer_reset | no failure, no unknown output | not built | | |
| setup_slack, hold_slack, routing | slack at least 0 ns, no violation | not built | | |

The settling figure at tt is the top bench's printout at tt, which no row reads.
The rows that are not built stand on the open-items list, `signoff/pending`, with
the parts of the design that are still to come.

The project holds itself to a few rows of its own, in the same run:

| own row | limit | figure | corners | bench |
|---|---|---|---|---|
| ready_error, largest VREF error while READY is asserted, from EN | at most 6 mV | 0.32 mV at tt, 0.48 mV worst (ff) | tt, ss, ff | top |
| ramp_ready_error, the same with VDD ramping in 100 us and EN high, from zero and from forced flop states | at most 6 mV | 0.49 mV worst (ff, from zero) | ss, ff | ramp |
| ramp_vref, VREF after that ramp | 0.588 to 0.612 V | 0.59752 to 0.59901 V | ss, ff | ramp |
| pulse_ready_error, after EN low for one period in each phase | at most 6 mV | 0.15 mV worst | ss | pulse |
| pulse_vref, VREF after that restart | 0.588 to 0.612 V | 0.59888 to 0.59899 V | ss | pulse |
| pulse_ready_fall, READY's fall after EN's | at most 100 ns | 0.7 ns | ss | pulse |
| supply_ripple, held output with 20 mV peak on VDD at 10 and 12.5 kHz | at most 2 mV (0.5 mV stretch at tt) | 0.087 mV at tt, 0.18 mV worst (ss) | tt, ss, ff | supply |
| por_release, supply at which the power-on reset releases | 1.2 to 1.55 V | 1.40 V at tt, 1.32 to 1.48 V | tt, ss, ff | por |
| por_current, the power-on reset's own current at 1.98 V | at most 50 nA | 17.9 nA at tt, 31.7 nA worst (ff) | tt, ss, ff | por |

The top bench also prints each block's average supply current at tt: 2.92 uA in
the op-amp, 2.06 uA in the core, 1.22 uA in the bias, 0.03 uA in the sequencer and
0.02 uA in the power-on reset. From EN, the bias gets two periods to settle before the
first sample. The first hold update starts from the cleared output and lands about
44 mV high at ss; the second starts near O and settles, and READY waits for it (note
on READY in the first cycle).

The sampled noise of the held output is an estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient. The noise bench (`make noise`,
schematic) puts it at 0.82 mV rms at tt, 0.67 mV at ss and 0.97 mV at ff, above the
plan's 0.3 mV budget, and the open-items list carries it. Each block's shortest bench
was run once at the crossings of the ranges and with 120 and 200 kHz clocks, outside
CI (`make crossings`, the crossings note): no block stopped working, and the clock
may go to 120 kHz.

| bench | what it runs | time a run, one thread |
|---|---|---|
| top | whole reference from EN, five cycles (335 us) | 79 to 99 s |
| ramp | supply ramp with EN high, 400 us | 106 to 119 s |
| pulse | EN low for one period, from the running reference, 271 us | 104 to 108 s |
| supply | rippling supply, six cycles from the running reference | 110 to 126 s |
| tc | two cycles from the running reference, five temperatures | 125 to 192 s |
| line | two cycles from the running reference, two supplies | 58 to 70 s |
| mc | two cycles from the running reference, one sample | 20 to 46 s |
| loop, startup, por | loop gain through the real switches; bias start-up; power-on reset | 6 s or less |

Times are wall-clock times of the CI run above, with up to eight runs sharing the
machine. The whole `make test` took 550 s. The tc, supply and pulse benches are over the one-minute
aim for a bench that starts from the running reference, and stand on the open-items
list for it.

## Use

Run the whole reference from enable at one corner and temperature, and print its
figures:

    make sim CORNER=tt TEMP=27

Other targets run one bench at its corners (`make tc`, `line`, `mc`, `loop`,
`startup`, `ramp`, `pulse`, `supply`, `noise`), record the supply-ripple sweep
(`make ripple-sweep`, into `doc/ripple-sweep.csv`), or run every block's bench at the
crossings of the ranges (`make crossings`).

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
| `signoff/` | the sign-off configuration, the locked limits and the open items; `crossings/` holds the corners of the crossing runs |
| `doc/` | the design review table and the design notes |
| `tests/` | unit tests, their inputs and the planted faults |
