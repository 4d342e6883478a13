* anisig drawn core
.include buffer.spice
.include neuron.spice
.include divider.spice

.subckt core SUM VOUT CLAMP VREFS VBA VBQ TRIM2 TRIM1 TRIM0 PDI PDB AVDD AVSS
XBUFFER SUM VREFS VOUT VBA VBQ PDI PDB AVDD AVSS buffer
XNEURON VOUT VBP VBN CLAMP TRIM2 TRIM1 TRIM0 PDI PDB AVDD AVSS neuron
XDIVIDER VBP VB VBN PDI PDB AVDD AVSS divider
.ends core
