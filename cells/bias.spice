.subckt bias en ibias vpre vdd vss rscale={rscale} cscale={cscale}

* beta multiplier
Nm1 vbr vbr vss vss nmos_lvt l=42n nfin=2 $ diode side, 5 uA a fin
Nm2 pg vbr sr vss nmos_lvt l=42n nfin=16 $ 8 times the diode sets about 105 mV across rb
Rb sr vss {10.5k*rscale}
Np1 vbr pg vdd vdd pmos_lvt l=42n nfin=4 $ mirror into the diode
Np2 pg pg vdd vdd pmos_lvt l=42n nfin=4 $ pmos diode, 2.5 uA a fin
Cpg pg vdd {0.2p*cscale}
Cbr vbr vss {0.1p*cscale}

* output
Nout ibias vbr vss vss nmos_lvt l=42n nfin=2 $ copy of the diode, sinks 10 uA

* start-up
* rst hangs from en rather than vdd, so no current flows in it while disabled
Rst en st {500k*rscale}
Nsd st vbr vss vss nmos_lvt l=42n nfin=1 $ pulls st low once the core runs
Nst pg st vss vss nmos_lvt l=42n nfin=1 $ pulls the pmos gates low from the zero-current state

* enable
Nenp en_b en vdd vdd pmos_lvt l=21n nfin=1 $ minimum inverter
Nenn en_b en vss vss nmos_lvt l=21n nfin=1 $ minimum inverter
Noff pg en vdd vdd pmos_lvt l=21n nfin=2 $ holds the core off when disabled

* preset divider
* 2.2 kohm of source resistance settles the filter's 31 pF to 1 % within 0.4 us, ss included
Nhd ht en_b vdd vdd pmos_lvt l=21n nfin=16 $ header near 100 ohm
Rtop ht vpre {4.4k*rscale}
Rbot vpre ft {4.4k*rscale}
Nft ft en vss vss nmos_lvt l=21n nfin=12 $ footer, narrower than the header to match its drop

* wire load
Cw_vbr vbr vss 0.15f
Cw_pg pg vss 0.15f
Cw_sr sr vss 0.15f
Cw_st st vss 0.15f
Cw_en_b en_b vss 0.15f
Cw_ht ht vss 0.15f
Cw_ft ft vss 0.15f
.ends bias
