.subckt v2i vctrl en vbn vbp vdd vss

* control and base currents, drawn straight from the vbp diode
Nvar vbp vctrl sv vss nmos_slvt l=42n nfin=40 $ slvt conducts at 0.25 V even cold, so the gain holds at the bottom of the window
Rvar sv cs {500*rscale} $ degeneration, keeps the gain within about 1.6 to 1 over the window and leaves the drain in saturation at 0.45 V
Nfix vbp en cs vss nmos_rvt l=42n nfin=14 $ base current, about 85 % of the total at the bottom of the window
Nsw cs en vss vss nmos_lvt l=21n nfin=64 $ series enable, wide so that it drops about 35 mV

* bias diodes
* the ring's headers and footers are 6.25 and 5 times these diodes; the diodes' own noise reaches the ring
* scaled by that ratio, so a low ratio buys noise with current
Npd vbp vbp vdd vdd pmos_slvt l=42n nfin=64 $ diode, the ring's tuned headers are its multiples
Npm vbn vbp vdd vdd pmos_slvt l=42n nfin=64 $ copies the vbp current into the vbn diode, one mirror only
Nnd vbn vbn vss vss nmos_slvt l=42n nfin=64 $ diode, the ring's tuned footers are its multiples

* disable
Nip en_b en vdd vdd pmos_lvt l=21n nfin=1 $ static inverter
Nin en_b en vss vss nmos_lvt l=21n nfin=1 $ static inverter
Nobp vbp en vdd vdd pmos_lvt l=21n nfin=2 $ holds the tuned headers off
Nobn vbn en_b vss vss nmos_lvt l=21n nfin=2 $ holds the tuned footers off

cw_sv sv vss 0.15f
cw_cs cs vss 0.15f
cw_en_b en_b vss 0.15f
.ends v2i
