# Preset run stalls in the bias's cold start

The preset settling deck enables bias, pump and filter at once from zero. With trap it stopped with "timestep too
small" on the bias's node vbr 7 ns after enable at ss at −40 °C and at ff with the passives at 1.2. The deck now
uses gear, as the model bench's enable run does, since the run holds no oscillation for gear to damp.
