* MEESA 0.60 V switched-capacitor bandgap reference

.subckt meesa_top VDD VSS CLK EN LEVEL QUIET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF READY

* supply ammeters, 0 V, so benches can read each block's current
VMSEQ VDD VDD_SEQ 0
VMBIAS VDD VDD_BIAS 0
VMAMP VDD VDD_AMP 0
VMCORE VDD VDD_CORE 0
VMHOLD VDD VDD_HOLD 0
VMPOR VDD VDD_POR 0
VMBOR VDD VDD_BOR 0

XPOR VDD_POR VSS POR_N meesa_por
XBOR VDD_BOR VSS VBP VBPC BOR_N meesa_bor

* sequencer, synthesised to hd cells
XSEQ CLK EN POR_N BOR_N LEVEL QUIET TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ AZ AZB E2 E2B HI HIB G2 G2B G4 G4B O4 O4B T4 T4B T3 T3B T2 T2B T1 T1B T0 T0B
+ HOLD HOLDB SAMP SAMPB SHARE SHAREB CLEAR BIAS_EN READY VDD_SEQ VSS meesa_seq

XBIAS VDD_BIAS VSS BIAS_EN VBP VBPC VCM meesa_bias

XAMP VCM X O VDD_AMP VSS VBP meesa_opamp

* C3's far plate follows C2's left plate: G3 with E2 and O3 with G2
XCORE VDD_CORE VSS X O VBP VBPC AZ AZB E2 E2B E2 E2B G4 G4B HI HIB G2 G2B G2 G2B O4 O4B
+ T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B meesa_core

XHOLD O VREF VDD_HOLD VSS HOLD HOLDB CLEAR SAMP SAMPB SHARE SHAREB meesa_hold

.ends meesa_top
