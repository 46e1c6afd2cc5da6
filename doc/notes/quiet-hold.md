# Averaging hold: Cs, its switches and the clear pull-down

## What was seen

The first cut of the quiet mode's hold had Cs of 17.5 x 17.5 um, sample and share switches
of w = 0.42 um (nfet l = 0.15 um, low-threshold pfet l = 0.7 um), and the clear pull-down as
before, one nfet of l = 4 um. The hold bench (`signoff sim signoff/meesa.toml hold`, the block
alone with O an ideal 0.600 V source, VREF preset 5 mV high, 40 averaging updates, schematic)
gave:

| corner | a | VREF minus Cs's held sample | Cs's held sample minus O | VREF droop between shares |
|---|---|---|---|---|
| tt | 0.104 | +0.48 mV | -0.41 mV | -0.12 mV/ms |
| ss | 0.112 | +0.30 mV | -0.26 mV | -0.05 mV/ms |
| ff | 0.101 | +0.41 mV | -0.51 mV | +0.21 mV/ms |

Three things were wrong or misleading. The step a was under the plan's 1/8. At ff VREF sat
0.13 mV below where the switches alone would put it. And VREF stood 0.3 to 0.5 mV away from
the voltage that Cs holds once its sample switch has opened, while it stood within 0.1 mV of O.

## Cause

The MIM capacitor of 17.5 um a side is about 0.55 pF, not the 0.7 pF that a = 1/8 asks for
with Ch (2.9 pF) and the 2 pF load.

Averaging turns a charge Q taken from VREF each update into a standing error of about
Q/Cs. At ff and 85 C the clear pull-down's off current was 1.2 pA (an operating point of the
device alone at 0.6 V), which is 0.07 fC a cycle and puts VREF about 0.13 mV low.

The sample switch leaves its channel charge on Cs when it opens (0.2 to 0.5 mV on the held
sample), and the identical share switch gives the same charge back when it closes. Worked
through the cycle, VREF settles at O less Qn/(2 (Ch + CL)), the same small step as the direct
hold, while Cs's held sample is off O by Qn/(2 Cs). So Cs's held sample is the wrong reference
for the averaging's fixed point, and Cs's voltage at the end of P4, with the sample switch
still closed, is the right one.

The simulator adds a conductance of 1 pS across every junction, so each drain on VREF seems
to leak in proportion to its reverse voltage. At 27 C the printed junction currents are exactly
1 pS times that voltage (1.20 pA at 1.2 V), so the kit's junction model adds less than 1 fA
there, and at ff and 85 C it adds about 0.3 pA to each nfet drain at 0.6 V. At 1.8 V the three
nfet drains on VREF take 1.8 pA and the two pfet drains give 2.4 pA, which is the rise seen at
tt and ss above. At level 1 the balance turns to 2.4 pA downward, and the hold bench puts VREF
0.12 to 0.18 mV below O there. We do not size the design around a simulator conductance, and
the figures carry it.

## Fix

Cs is now 20 x 20 um, which gives a of 0.134 at tt, 0.143 at ss and 0.127 at ff in the hold
bench. The clear pull-down is a T-switch: two nfets of l = 1 um in series, with a pfet holding
their middle at VDD while CLEAR is low, so the device on VREF sees -0.6 V on its gate. With
both changes VREF after 40 updates stands +0.03 mV (tt), 0.00 mV (ss) and -0.01 mV (ff) from
O (commit 800a166, hold bench, schematic). The quiet-mode benches read Cs's sample at the end
of P4.
