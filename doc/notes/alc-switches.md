# DAC cascodes, switches and leakage

The first bit cells switched plain-pMOS cascodes at their gates. Those cascodes need about 1 V of gate drive, so the units sat in triode: full scale was 3.5 uA at tt and the DNL reached -3.7 LSB, with falling steps. Narrow lvt cascodes at L = 2 um moved the units only part of the way, because the MSB cascode then ran in strong inversion.

The lvt cascodes, switched at their gates, then leaked 15 nA into `in` at code 0 at ff_hot, and 1.4 nA with the DAC disabled at full code, since a disabled DAC left the bits' units to leak through cascodes held at zero gate drive.

The bits now have wide lvt cascodes at L = 0.5 um with their gates on `pcd` at all times, and a plain-pMOS series switch between the units and the cascode, driven by NAND(a, en), so a disabled DAC opens every switch whatever the code. The `alc_dnl` bench reads 0.01 nA into `in` with the DAC disabled and 0.01 nA at code 0 at tt, and the DNL is 0.018 LSB.
