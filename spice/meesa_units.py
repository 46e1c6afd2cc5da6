"""Unit counts of the MEESA core: the one source that the schematic generators and the layout
script both read, so a slip in a count reaches the simulated schematic and the drawn core alike."""

# capacitor units, one square MIM unit each (counts from the pnp bench; see the note on the
# core capacitor counts). C3 and C4 switch together until the second output level.
C1 = 204
C2 = 21
C3 = 22
C4 = 21

# source units steered between E and the dump, beside the one fixed unit on E (8I in the high phase)
STEERED = 7
