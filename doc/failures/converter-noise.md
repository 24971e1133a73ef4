# Converter noise above the ring's own

The first converter copied its input current through a pmos mirror into the vbn diode and from there through an nmos
mirror into the vbp diode, and the ring's footers and headers were 20 and 25 times those diodes. The diodes' own noise
reaches the ring's current scaled by that ratio, and the extra mirror added two more devices of the same weight, so
the converter gave −72.4 dBc/Hz at 1 MHz at tt against −87.8 dBc/Hz from the ring's own devices. The vbn diode and the
base device carried about a quarter of it each, and the pmos mirror over a third. Degenerating the pmos mirror with 250 Ω took the
converter to −79.2 dBc/Hz but lowered the ring current by 6.5 %, which would have cost band 15 at ss its margin, and
a base device of twice the length carried so much more current that the tuning fell to 9 %. The input now draws
straight from the vbp diode, one pmos mirror feeds the vbn diode, and the diodes are a quarter of the ring's bias
devices. The converter gives −80.4 dBc/Hz at tt and −80.3 dBc/Hz at ss, for 0.5 mA more supply current.
