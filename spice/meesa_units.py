"""Unit counts of the MEESA core: the one source that the schematic generators and the layout
script both read, so a slip in a count reaches the simulated schematic and the drawn core alike."""

# capacitor units, one square MIM unit each (counts from the pnp bench; see the note on the
# core capacitor counts)
# C3 = C4 exactly, so LEVEL high, which keeps C4's far plate on VSS, doubles VREF.
C1 = 392
C2 = 42
C3 = 43
C4 = 43

# trim groups of C1 units, bit 0 first; code 16 is the untrimmed design
TRIM_GROUPS = (1, 2, 4, 8, 16)
TRIM_CODE_UNTRIMMED = 16

# source units steered between E and the dump, beside the one fixed unit on E (8I in the high phase)
STEERED = 7
