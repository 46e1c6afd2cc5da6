# Short benches from a running reference

The plan has tc, line and mc start from preset bias and hold voltages and run two
cycles, so that they cost a fraction of a run from enable. Three things went wrong on
the way to the fixture they share (the preset fixture, `benches/include/preset.inc`).

**A preset VREF was discharged.** With EN rising at the start of the run, the
sequencer holds the bias off and CLEAR on VREF until EN has passed its synchroniser,
so a preset hold voltage was gone before the first update. The first version of the
benches therefore started from EN and ran three cycles. Fix: EN is high from the
start, and initial conditions on the hd flops' storage nodes (the slave latch of
every flop, and the master latch too for a falling-edge flop, which is transparent
while the clock is low) put the sequencer in the second half of P5, running, with
READY set. The first rising clock edge then opens P1 of cycle 1.

**The bias came up at zero current.** The constant-gm loop has a second operating
point with no current, and the operating point with the flops forced landed there
in one try. Fix: node guesses (`.nodeset`) on VBP and the bias block's internal
node put Newton on the running solution; the bias then starts within its settled
value, as the start-up and top runs show it.

**The figure read 0.23 mV high.** The first short runs measured VREF at 116 us, the
instant the second hold update ends, and read 0.600086 V at tt, 27 C against
0.59986 V from the top bench. A four-cycle run from the preset fixture held
0.600086 V at every update end, so nothing was still settling. The top bench reads
VREF 4 us after the hold opens, after the hold switch's channel charge has landed;
read at 120 us, the preset run gives 0.599862 V, the top bench's figure within
2 uV. Fix: tc, line and mc read VREF at 120 us. (Runs: hand-run copies of the tc
deck that `signoff sim signoff/meesa.toml tc --corner tt` wrote, on the schematic,
27 C, one thread.)

Each run of 121 us takes 19 to 26 s on one thread (ngspice's own time, 27 C and
-40 C), against 40 to 60 s for a top run from enable. The tc bench runs five
temperatures in one deck, so it takes two to three minutes in CI, past the one-minute aim of
the design review's CI-time case; line and mc stay under it.
