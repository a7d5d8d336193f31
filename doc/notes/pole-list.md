# R9 pole list: ngspice's pz gave no usable list on the whole buffer

**What failed.** To list the follower loop's poles (review R9), `pz FB 0 OUT 0 vol pz` was run on the whole
netlist at fast_hot, mid-supply input, loop broken at FB as in the cmsweep deck (plain ngspice, in a run folder).
It returned 1377 poles and 1378 zeros, hundreds of them in the right half-plane and in clusters that no stable
circuit has (the same netlist's AC response shows 78 deg of phase margin), so the list could not be read.

**Cause.** Not found in full: the netlist has hundreds of nodes that the signal never reaches (the trim DAC's
63 long-channel units, the bias stacks) whose poles and zeros cancel only to the numerical accuracy of pz's
iteration, and a 1 GH / 1 F loop break at very low frequency.

**Fix.** benches/poles.sp estimates each non-dominant pole from the operating point, node by node: the node's
conductance (gm + gmbs of the cascode on a folding node, gm of a diode, the TG's channel conductance, the output
devices' gm) over its capacitance (BSIM4 self-capacitances and junction capacitances of every device on the node,
plus the node's estimated route). It prints each pole and its ratio to the UGB of the same run. It is an estimate:
it ignores the coupling between nodes and the zeros of the cascoded Miller path. Run it with
`signoff sim signoff/rrbuf.toml poles --schematic` (device names need the schematic).
