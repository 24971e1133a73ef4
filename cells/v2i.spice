.subckt v2i vctrl en vbn vbp vdd vss

* control and base currents
Nvar pg vctrl cs vss nmos_lvt l=42n nfin=5 $ control share, its width sets the tuning range
Nfix pg en cs vss nmos_rvt l=42n nfin=4 $ base current, with the control share it sets about 15 % tuning
Nsw cs en vss vss nmos_lvt l=21n nfin=16 $ series enable, wide so that it drops little

* mirrors
Npa pg pg vdd vdd pmos_lvt l=42n nfin=32 $ wide diode keeps pg high enough for the current sources to saturate
Npb vbn pg vdd vdd pmos_lvt l=42n nfin=32 $ copies the control current into the vbn diode
Nnd vbn vbn vss vss nmos_slvt l=42n nfin=16 $ diode, the ring's tuned footers are its multiples
Nnm vbp vbn vss vss nmos_slvt l=42n nfin=16 $ copies the vbn current into the vbp diode
Npd vbp vbp vdd vdd pmos_slvt l=42n nfin=16 $ diode, the ring's tuned headers are its multiples

* disable
Nip en_b en vdd vdd pmos_lvt l=21n nfin=1 $ static inverter
Nin en_b en vss vss nmos_lvt l=21n nfin=1 $ static inverter
Nopg pg en vdd vdd pmos_lvt l=21n nfin=1 $ holds the mirror gates off
Nobp vbp en vdd vdd pmos_lvt l=21n nfin=2 $ holds the tuned headers off
Nobn vbn en_b vss vss nmos_lvt l=21n nfin=2 $ holds the tuned footers off

cw_pg pg vss 0.15f
cw_cs cs vss 0.15f
cw_en_b en_b vss 0.15f
.ends v2i
