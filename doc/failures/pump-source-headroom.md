# Up source out of headroom at ss

The first up source had one fin per unit and 39 kohm of degeneration. At ss with vcp at 0.45 V it was left with about 100 mV across each unit, the replica amplifier could not pull vbp low enough, and the replica node stopped 30 mV short of vcp, which gave 6.6 % mismatch. Two fins per unit and 33 kohm lower the gate drive that the units need, and the mismatch at that point fell to 0.2 %.
