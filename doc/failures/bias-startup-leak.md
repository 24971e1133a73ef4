# Bias start-up device left on

When the bias was rebuilt from unit devices, its core ran at a quarter of the earlier current density and the
diode node vbr settled near 0.27 V. The start-up sense device (one fin on vbr) could then sink less than the
1.4 µA that its 500 kΩ pull-up delivers, so the start-up node stayed at 0.32 V and its pull-down kept drawing
current from the pmos gates. That current flowed through the pmos diodes without passing the resistor, so the
output came out at 11.8, 10.2 and 14.9 µA at tt, ss and ff (core 9.5, 9.2 and 10.3 µA), and the pump's current
followed the corner.

In the unit bias (revision 7ea6d62, not yet in the product) the pull-up is 2 MΩ and the sense device has four fins, so it sinks about ten times the pull-up current and
the start-up node sits below 8 mV at every corner. The output then follows the core, 9.7, 10.1 and 9.6 µA at tt,
ss and ff, from an operating point of bias and pump at vcp = 0.35 V.
