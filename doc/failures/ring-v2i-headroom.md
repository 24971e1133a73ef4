# Converter current sources out of saturation

The first converter summed its base and control currents straight into the diode that sets vbp. For light starving that diode sits 0.55 V below the supply, so the drains of the current sources were at 0.1 to 0.2 V and the sources ran in triode, which compressed the control range to a few percent. The currents now flow into a wide pmos diode (pg) that stays near 0.35 V, and two mirrors copy them into the vbn diode and from there into the vbp diode.
