.subckt bias en ibias vpre vdd vss rscale={rscale} cscale={cscale}

* beta multiplier
* 24 units a group, so that 15 mV a device moves the 90 mV across rb by about 5 %
* m2's ratio is set by fins, which add no offset, and its matching by units
* pmos units carry 417 nA over 83 mV of degeneration
Nma1 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma2 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma3 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma4 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma5 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma6 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma7 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma8 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma9 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma10 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma11 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma12 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma13 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma14 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma15 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma16 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma17 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma18 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma19 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma20 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma21 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma22 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma23 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nma24 vbr vbr vss vss nmos_lvt l=42n nfin=1 $ diode side, 417 nA a unit
Nmb1 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb2 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb3 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb4 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb5 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb6 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb7 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb8 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb9 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb10 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb11 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb12 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb13 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb14 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb15 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb16 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb17 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb18 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb19 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb20 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb21 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb22 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb23 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Nmb24 pg vbr sr vss nmos_lvt l=42n nfin=24 $ 24 times the diode's fins
Rb sr vss {9.1k*rscale}
Npa1 vbr pg sa1 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa1 vdd sa1 {200k*rscale}
Npa2 vbr pg sa2 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa2 vdd sa2 {200k*rscale}
Npa3 vbr pg sa3 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa3 vdd sa3 {200k*rscale}
Npa4 vbr pg sa4 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa4 vdd sa4 {200k*rscale}
Npa5 vbr pg sa5 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa5 vdd sa5 {200k*rscale}
Npa6 vbr pg sa6 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa6 vdd sa6 {200k*rscale}
Npa7 vbr pg sa7 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa7 vdd sa7 {200k*rscale}
Npa8 vbr pg sa8 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa8 vdd sa8 {200k*rscale}
Npa9 vbr pg sa9 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa9 vdd sa9 {200k*rscale}
Npa10 vbr pg sa10 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa10 vdd sa10 {200k*rscale}
Npa11 vbr pg sa11 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa11 vdd sa11 {200k*rscale}
Npa12 vbr pg sa12 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa12 vdd sa12 {200k*rscale}
Npa13 vbr pg sa13 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa13 vdd sa13 {200k*rscale}
Npa14 vbr pg sa14 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa14 vdd sa14 {200k*rscale}
Npa15 vbr pg sa15 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa15 vdd sa15 {200k*rscale}
Npa16 vbr pg sa16 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa16 vdd sa16 {200k*rscale}
Npa17 vbr pg sa17 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa17 vdd sa17 {200k*rscale}
Npa18 vbr pg sa18 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa18 vdd sa18 {200k*rscale}
Npa19 vbr pg sa19 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa19 vdd sa19 {200k*rscale}
Npa20 vbr pg sa20 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa20 vdd sa20 {200k*rscale}
Npa21 vbr pg sa21 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa21 vdd sa21 {200k*rscale}
Npa22 vbr pg sa22 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa22 vdd sa22 {200k*rscale}
Npa23 vbr pg sa23 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa23 vdd sa23 {200k*rscale}
Npa24 vbr pg sa24 vdd pmos_lvt l=42n nfin=1 $ mirror into the diode
Rpa24 vdd sa24 {200k*rscale}
Npb1 pg pg sp1 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb1 vdd sp1 {200k*rscale}
Npb2 pg pg sp2 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb2 vdd sp2 {200k*rscale}
Npb3 pg pg sp3 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb3 vdd sp3 {200k*rscale}
Npb4 pg pg sp4 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb4 vdd sp4 {200k*rscale}
Npb5 pg pg sp5 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb5 vdd sp5 {200k*rscale}
Npb6 pg pg sp6 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb6 vdd sp6 {200k*rscale}
Npb7 pg pg sp7 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb7 vdd sp7 {200k*rscale}
Npb8 pg pg sp8 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb8 vdd sp8 {200k*rscale}
Npb9 pg pg sp9 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb9 vdd sp9 {200k*rscale}
Npb10 pg pg sp10 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb10 vdd sp10 {200k*rscale}
Npb11 pg pg sp11 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb11 vdd sp11 {200k*rscale}
Npb12 pg pg sp12 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb12 vdd sp12 {200k*rscale}
Npb13 pg pg sp13 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb13 vdd sp13 {200k*rscale}
Npb14 pg pg sp14 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb14 vdd sp14 {200k*rscale}
Npb15 pg pg sp15 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb15 vdd sp15 {200k*rscale}
Npb16 pg pg sp16 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb16 vdd sp16 {200k*rscale}
Npb17 pg pg sp17 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb17 vdd sp17 {200k*rscale}
Npb18 pg pg sp18 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb18 vdd sp18 {200k*rscale}
Npb19 pg pg sp19 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb19 vdd sp19 {200k*rscale}
Npb20 pg pg sp20 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb20 vdd sp20 {200k*rscale}
Npb21 pg pg sp21 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb21 vdd sp21 {200k*rscale}
Npb22 pg pg sp22 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb22 vdd sp22 {200k*rscale}
Npb23 pg pg sp23 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb23 vdd sp23 {200k*rscale}
Npb24 pg pg sp24 vdd pmos_lvt l=42n nfin=1 $ pmos diode unit
Rpb24 vdd sp24 {200k*rscale}
Cpg pg vdd {0.2p*cscale}
Cbr vbr vss {0.1p*cscale}

* output, sourced into the pump's sink diodes
Npo1 ibias pg so1 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo1 vdd so1 {200k*rscale}
Npo2 ibias pg so2 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo2 vdd so2 {200k*rscale}
Npo3 ibias pg so3 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo3 vdd so3 {200k*rscale}
Npo4 ibias pg so4 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo4 vdd so4 {200k*rscale}
Npo5 ibias pg so5 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo5 vdd so5 {200k*rscale}
Npo6 ibias pg so6 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo6 vdd so6 {200k*rscale}
Npo7 ibias pg so7 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo7 vdd so7 {200k*rscale}
Npo8 ibias pg so8 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo8 vdd so8 {200k*rscale}
Npo9 ibias pg so9 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo9 vdd so9 {200k*rscale}
Npo10 ibias pg so10 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo10 vdd so10 {200k*rscale}
Npo11 ibias pg so11 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo11 vdd so11 {200k*rscale}
Npo12 ibias pg so12 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo12 vdd so12 {200k*rscale}
Npo13 ibias pg so13 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo13 vdd so13 {200k*rscale}
Npo14 ibias pg so14 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo14 vdd so14 {200k*rscale}
Npo15 ibias pg so15 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo15 vdd so15 {200k*rscale}
Npo16 ibias pg so16 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo16 vdd so16 {200k*rscale}
Npo17 ibias pg so17 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo17 vdd so17 {200k*rscale}
Npo18 ibias pg so18 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo18 vdd so18 {200k*rscale}
Npo19 ibias pg so19 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo19 vdd so19 {200k*rscale}
Npo20 ibias pg so20 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo20 vdd so20 {200k*rscale}
Npo21 ibias pg so21 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo21 vdd so21 {200k*rscale}
Npo22 ibias pg so22 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo22 vdd so22 {200k*rscale}
Npo23 ibias pg so23 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo23 vdd so23 {200k*rscale}
Npo24 ibias pg so24 vdd pmos_lvt l=42n nfin=1 $ copy of a pmos diode unit
Rpo24 vdd so24 {200k*rscale}

* start-up
* rst hangs from en rather than vdd, so no current flows in it while disabled
Rst en st {2meg*rscale}
Nsd st vbr vss vss nmos_lvt l=42n nfin=4 $ sinks ten times rst's current, so st sits near 0 V once the core runs
Nst pg st vss vss nmos_lvt l=42n nfin=1 $ pulls the pmos gates low from the zero-current state

* enable
Nenp en_b en vdd vdd pmos_lvt l=21n nfin=1 $ minimum inverter
Nenn en_b en vss vss nmos_lvt l=21n nfin=1 $ minimum inverter
Noff pg en vdd vdd pmos_lvt l=21n nfin=2 $ holds the core off when disabled
Noffv vbr en_b vss vss nmos_lvt l=21n nfin=1 $ holds the nmos gates low when disabled, so no node of the core floats

* preset divider
* 0.5 kohm of source resistance and the c1 switch settle the filter's 60 pF at ss to 1 % within 0.5 us of enable
Nhd ht en_b vdd vdd pmos_lvt l=21n nfin=16 $ header near 100 ohm
Rtop ht vpre {1k*rscale}
Rbot vpre ft {1k*rscale}
Nft ft en vss vss nmos_lvt l=21n nfin=12 $ footer, narrower than the header to match its drop

* wire load
Cw_vbr vbr vss 0.15f
Cw_pg pg vss 0.15f
Cw_sr sr vss 0.15f
Cw_st st vss 0.15f
Cw_en_b en_b vss 0.15f
Cw_ht ht vss 0.15f
Cw_ft ft vss 0.15f
Cw_sa1 sa1 vss 0.15f
Cw_sa2 sa2 vss 0.15f
Cw_sa3 sa3 vss 0.15f
Cw_sa4 sa4 vss 0.15f
Cw_sa5 sa5 vss 0.15f
Cw_sa6 sa6 vss 0.15f
Cw_sa7 sa7 vss 0.15f
Cw_sa8 sa8 vss 0.15f
Cw_sa9 sa9 vss 0.15f
Cw_sa10 sa10 vss 0.15f
Cw_sa11 sa11 vss 0.15f
Cw_sa12 sa12 vss 0.15f
Cw_sa13 sa13 vss 0.15f
Cw_sa14 sa14 vss 0.15f
Cw_sa15 sa15 vss 0.15f
Cw_sa16 sa16 vss 0.15f
Cw_sa17 sa17 vss 0.15f
Cw_sa18 sa18 vss 0.15f
Cw_sa19 sa19 vss 0.15f
Cw_sa20 sa20 vss 0.15f
Cw_sa21 sa21 vss 0.15f
Cw_sa22 sa22 vss 0.15f
Cw_sa23 sa23 vss 0.15f
Cw_sa24 sa24 vss 0.15f
Cw_sp1 sp1 vss 0.15f
Cw_sp2 sp2 vss 0.15f
Cw_sp3 sp3 vss 0.15f
Cw_sp4 sp4 vss 0.15f
Cw_sp5 sp5 vss 0.15f
Cw_sp6 sp6 vss 0.15f
Cw_sp7 sp7 vss 0.15f
Cw_sp8 sp8 vss 0.15f
Cw_sp9 sp9 vss 0.15f
Cw_sp10 sp10 vss 0.15f
Cw_sp11 sp11 vss 0.15f
Cw_sp12 sp12 vss 0.15f
Cw_sp13 sp13 vss 0.15f
Cw_sp14 sp14 vss 0.15f
Cw_sp15 sp15 vss 0.15f
Cw_sp16 sp16 vss 0.15f
Cw_sp17 sp17 vss 0.15f
Cw_sp18 sp18 vss 0.15f
Cw_sp19 sp19 vss 0.15f
Cw_sp20 sp20 vss 0.15f
Cw_sp21 sp21 vss 0.15f
Cw_sp22 sp22 vss 0.15f
Cw_sp23 sp23 vss 0.15f
Cw_sp24 sp24 vss 0.15f
Cw_so1 so1 vss 0.15f
Cw_so2 so2 vss 0.15f
Cw_so3 so3 vss 0.15f
Cw_so4 so4 vss 0.15f
Cw_so5 so5 vss 0.15f
Cw_so6 so6 vss 0.15f
Cw_so7 so7 vss 0.15f
Cw_so8 so8 vss 0.15f
Cw_so9 so9 vss 0.15f
Cw_so10 so10 vss 0.15f
Cw_so11 so11 vss 0.15f
Cw_so12 so12 vss 0.15f
Cw_so13 so13 vss 0.15f
Cw_so14 so14 vss 0.15f
Cw_so15 so15 vss 0.15f
Cw_so16 so16 vss 0.15f
Cw_so17 so17 vss 0.15f
Cw_so18 so18 vss 0.15f
Cw_so19 so19 vss 0.15f
Cw_so20 so20 vss 0.15f
Cw_so21 so21 vss 0.15f
Cw_so22 so22 vss 0.15f
Cw_so23 so23 vss 0.15f
Cw_so24 so24 vss 0.15f
.ends bias
