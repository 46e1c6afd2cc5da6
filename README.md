# MEESA

MEESA is a 0.60 V switched-capacitor bandgap reference for the transceiver of a
low-power radio chip on SKY130. It runs from a 1.62 to 1.98 V rail on the chip's
100 kHz clock, draws under 9 uA, and drives the synthesizer bias and the receive
ADC (2 pF) from a held output. A single substrate pnp is biased in turn at 8I and I
by switched, cascoded PMOS sources. Four MIM capacitors store VBE and the 54 mV
difference in VBE, apply a gain of about ten to the difference and scale the sum to
0.60 V. The core has no resistor. An offset-cancelling op-amp moves the charge of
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

Figures from `signoff run signoff/meesa.toml` on the transistor-level schematic
(view: schematic, no layout drawn yet). RESULTS_TABLE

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
