# The idle node while the pump is disabled

The two-stage buffer's output stage is off while the pump is disabled, so vidle has no driver. A device that tied
vidle to ground while disabled made the disabled operating point converge, but let 0.19 µA into vcp through the off
idle gate at tt, 100 °C and 0.665 V, against 7.5 nA for the earlier pump at tt. A device that tied vidle to vcp
instead let the slvt output stage's leakage, 1.5 µA at ss, into vcp directly. Both were removed. The buffer's
first-stage output is held at the supply and the amplifier's nmos mirror at ground, and with abstol at 10 pA the
disabled state converges at every corner and crossing. The disabled current into vcp is then 5 to 15 nA at 25 and
−40 °C and 0.31 to 0.45 µA at 100 °C, which the preset's 0.5 kΩ turns into under 0.25 mV on vctrl.
