.subckt lpf vcp vctrl preset preset_b vpre vdd vss
.param r1=3.2k c1=50p c2=0.85p r3=3.2k c3=0.17p

* loop filter
R1 vcp c1_top {r1*rscale} $ 5 MHz crossover mid-window at tt with the 40 uA pump
C1 c1_top vss {c1*cscale} $ zero near 1 MHz, far enough below the lowest crossover of 3.2 MHz
C2 vcp vss {c2*cscale} $ c1/c2 near 60, pole near 60 MHz
R3 vcp vctrl {r3*rscale} $ second pole near 290 MHz
C3 vctrl vss {c3*cscale} $ a fifth of c2, so its loading moves the first pole little

* preset to vpre
Nc1n vpre preset c1_top vss nmos_lvt l=21n nfin=16 $ about 0.5 kohm at mid-rail, well below the vpre source
Nc1p vpre preset_b c1_top vdd pmos_lvt l=21n nfin=16 $ pmos half of the c1 switch
Ncpn vpre preset vcp vss nmos_lvt l=21n nfin=4 $ vcp side carries only c2 and c3
Ncpp vpre preset_b vcp vdd pmos_lvt l=21n nfin=4 $ pmos half of the vcp switch

* wire load
Cw_c1_top c1_top vss 0.15f
.ends lpf
