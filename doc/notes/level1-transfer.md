# Level-1 transfer: four periods, not three

With P3 three periods long at level 1 (a seven-period cycle), the top bench at tt on the
schematic met level1_ripple by a small margin only: 1.76 mV against the 2 mV limit. O was
2.04 mV short of its final value when the hold closed at P4 fall, and VREF followed it down
by 1.7 mV before both settled. A one-cycle run from the preset fixture at ss, -40 C, 1.62 V
put O 4.9 mV short at P4 fall and dipped VREF by 2.9 mV, which misses the row.

The cause is the transfer loop's own settling, not slew. O's error falls by a factor of
2.6 every 5 us at tt and 2.25 at ss, a time constant of 5.2 and 6.2 us. At level 1 the
feedback factor is C3 over the whole array, half of level 0's, and O starts from VCM, so it
travels about 0.8 V. Three periods leave 30 us from P3 fall to P4 fall, about five time
constants at ss, and 0.8 V times e^-4.8 is about 6 mV, of the order seen.

P3 now lasts four periods at level 1, an eight-period cycle of 80 us. The top bench at ss,
level 1 (`signoff sim signoff/meesa.toml top --corner ss --at level=1 --schematic`, with the
sequencer's P3 extended) gives 0.77 mV of ripple and READY after 19.2 periods, against 25.
Level 0 keeps its six-period cycle. A faster op-amp at level 1 alone would have needed about
twice its current, well beyond the 0.5 uA that the larger array was allowed.
