.subckt lpf vcp vctrl preset preset_b vpre vdd vss
.param r1=5.5k c1=30p c2=1p r3=4k c3=0.2p

* loop filter
R1 vcp c1_top {r1*rscale}
C1 c1_top vss {c1*cscale}
C2 vcp vss {c2*cscale}
R3 vcp vctrl {r3*rscale}
C3 vctrl vss {c3*cscale}

* preset to vpre
Nc1n vpre preset c1_top vss nmos_lvt l=21n nfin=16 $ about 0.5 kohm at mid-rail, well below the vpre source
Nc1p vpre preset_b c1_top vdd pmos_lvt l=21n nfin=16 $ pmos half of the c1 switch
Ncpn vpre preset vcp vss nmos_lvt l=21n nfin=4 $ vcp side carries only c2 and c3
Ncpp vpre preset_b vcp vdd pmos_lvt l=21n nfin=4 $ pmos half of the vcp switch

* wire load
Cw_c1_top c1_top vss 0.15f
.ends lpf
