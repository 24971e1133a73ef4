# Ringing on the idle buffer's nulling node

The first two-stage idle buffer had its Miller capacitor in series with a 2 kΩ nulling resistor. The node between
them had only its 0.15 fF wire to ground, a time constant near 0.3 fs, and in the pump bench at ff it alternated
from step to step, with the first stage's output, over the whole transient. The output stage carries 80 µA, about
2.4 mS at tt, so the capacitor's right-half-plane zero lies above 1 GHz against a crossover of 26 to 90 MHz. The
resistor was removed, and the buffer keeps 72° or more of margin at every corner and crossing.
