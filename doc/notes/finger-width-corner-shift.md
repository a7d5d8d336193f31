# Output stage current differed between the schematic and the extracted layout at slow and fast corners

**What failed.** With rrbuf_output drawn, its block bench (`signoff run signoff/rrbuf_output.toml`) gave an output
quiescent current of 50.7 uA at slow_cold and 200.9 uA at fast_hot from the extracted netlist, against 62.9 and
180.7 uA from the schematic (`signoff sim signoff/rrbuf_output.toml out_iq --schematic`). At typical both gave
113.9 uA.

**Cause.** Magic extracts a multi-finger row as one device a finger, while the schematic gave each output device
as one instance of the total width with nf fingers. The kit's corner shift of the threshold is scaled by factors
of the instance's width and area (strongest for narrow, short devices: the output NMOS's fingers are 0.8 um at
L = 0.15), so the same transistors shifted differently at ss and ff in the two netlists. A one-device comparison
at ss, -40 C gave 11.17 against 9.72 uA for a PMOS finger group and 0.79 against 0.44 uA for the NMOS. The class-AB
loops compare the output devices with replica fingers in the bias cell, so the ratio moved with the corner.

**Fix.** The output devices, their replicas and the floating devices are written finger by finger
(`W=finger m=N mult=N`): MOP, MON in cells/rrbuf_output.spice; MRP1, MRP2, MRN1, MRN2 in cells/rrbuf_bias.spice;
MFPA, MFPB in cells/rrbuf_sum.spice. mult keeps the mismatch of the whole device. The schematic and the
extraction now agree: 59.97 / 113.9 / 183.8 uA at slow_cold / typical / fast_hot from both.
