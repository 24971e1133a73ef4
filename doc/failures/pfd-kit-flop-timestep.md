# Detector of kit flops stalls the time step

The first detector used the kit's DFFASRHQNx1 flops with their asynchronous set as the reset. In the settling run ngspice stopped with "timestep too small" a few reference cycles in, at the moment the set was released while the flop's clock was high, with the R and the SL cells alike. A tighter charge tolerance moved the failure later but did not remove it, and the cause inside the extracted cell was not isolated. The detector is now two precharged dynamic flops of its own transistors with weak keepers, which ran every loop deck to its end.
