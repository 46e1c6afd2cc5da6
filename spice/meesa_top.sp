* MEESA 0.60 V switched-capacitor bandgap reference

.subckt meesa_top VDD VSS CLK EN VREF READY

* supply ammeters, 0 V, so benches can read each block's current
VMSEQ VDD VDD_SEQ 0
VMBIAS VDD VDD_BIAS 0
VMAMP VDD VDD_AMP 0
VMCORE VDD VDD_CORE 0
VMHOLD VDD VDD_HOLD 0
VMPOR VDD VDD_POR 0

XPOR VDD_POR VSS POR_N meesa_por

* sequencer, synthesised to hd cells
XSEQ CLK EN POR_N AZ AZB E2 E2B HI HIB G2 G2B HOLD HOLDB CLEAR BIAS_EN READY VDD_SEQ VSS meesa_seq

XBIAS VDD_BIAS VSS BIAS_EN VBP VBPC VCM meesa_bias

XAMP VCM X O VDD_AMP VSS VBP meesa_opamp

* G34 follows E2 and O34 follows G2
XCORE VDD_CORE VSS X O VBP VBPC AZ AZB E2 E2B E2 E2B HI HIB G2 G2B G2 G2B meesa_core

XHOLD O VREF VDD_HOLD VSS HOLD HOLDB CLEAR meesa_hold

.ends meesa_top
