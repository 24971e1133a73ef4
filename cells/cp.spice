.subckt cp up up_b dn dn_b en ibias vcp vdd vss rscale={rscale} cscale={cscale}

* bias from ibias
Npb ibias ibias vdd vdd pmos_lvt l=42n nfin=6 $ diode for the 10 uA reference, 1.7 uA a fin
Npm vbn ibias vdd vdd pmos_lvt l=42n nfin=4 $ 4/6 of the reference feeds four sink units
Nnb1 vbn vbn sb1 vss nmos_lvt l=42n nfin=1 $ diode unit, same as a sink unit
Rnb1 sb1 vss {39k*rscale}
Nnb2 vbn vbn sb2 vss nmos_lvt l=42n nfin=1 $ diode unit, same as a sink unit
Rnb2 sb2 vss {39k*rscale}
Nnb3 vbn vbn sb3 vss nmos_lvt l=42n nfin=1 $ diode unit, same as a sink unit
Rnb3 sb3 vss {39k*rscale}
Nnb4 vbn vbn sb4 vss nmos_lvt l=42n nfin=1 $ diode unit, same as a sink unit
Rnb4 sb4 vss {39k*rscale}
Cbn vbn vss {1p*cscale}

* down sink
* 24 units, sigma 2.7 % of the group current at 15 mV a device
* with the other three groups and the amplifier pair the up/down difference has a sigma near 5.8 %
Nnd1 nd vbn sd1 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd1 sd1 vss {39k*rscale}
Nnd2 nd vbn sd2 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd2 sd2 vss {39k*rscale}
Nnd3 nd vbn sd3 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd3 sd3 vss {39k*rscale}
Nnd4 nd vbn sd4 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd4 sd4 vss {39k*rscale}
Nnd5 nd vbn sd5 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd5 sd5 vss {39k*rscale}
Nnd6 nd vbn sd6 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd6 sd6 vss {39k*rscale}
Nnd7 nd vbn sd7 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd7 sd7 vss {39k*rscale}
Nnd8 nd vbn sd8 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd8 sd8 vss {39k*rscale}
Nnd9 nd vbn sd9 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd9 sd9 vss {39k*rscale}
Nnd10 nd vbn sd10 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd10 sd10 vss {39k*rscale}
Nnd11 nd vbn sd11 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd11 sd11 vss {39k*rscale}
Nnd12 nd vbn sd12 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd12 sd12 vss {39k*rscale}
Nnd13 nd vbn sd13 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd13 sd13 vss {39k*rscale}
Nnd14 nd vbn sd14 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd14 sd14 vss {39k*rscale}
Nnd15 nd vbn sd15 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd15 sd15 vss {39k*rscale}
Nnd16 nd vbn sd16 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd16 sd16 vss {39k*rscale}
Nnd17 nd vbn sd17 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd17 sd17 vss {39k*rscale}
Nnd18 nd vbn sd18 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd18 sd18 vss {39k*rscale}
Nnd19 nd vbn sd19 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd19 sd19 vss {39k*rscale}
Nnd20 nd vbn sd20 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd20 sd20 vss {39k*rscale}
Nnd21 nd vbn sd21 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd21 sd21 vss {39k*rscale}
Nnd22 nd vbn sd22 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd22 sd22 vss {39k*rscale}
Nnd23 nd vbn sd23 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd23 sd23 vss {39k*rscale}
Nnd24 nd vbn sd24 vss nmos_lvt l=42n nfin=1 $ unit at 1.7 uA, 65 mV across its resistor
Rnd24 sd24 vss {39k*rscale}

* up source
* 24 units, sigma 3.0 % of the group current at 15 mV a device
Npu1 pu vbp su1 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu1 vdd su1 {33k*rscale}
Npu2 pu vbp su2 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu2 vdd su2 {33k*rscale}
Npu3 pu vbp su3 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu3 vdd su3 {33k*rscale}
Npu4 pu vbp su4 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu4 vdd su4 {33k*rscale}
Npu5 pu vbp su5 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu5 vdd su5 {33k*rscale}
Npu6 pu vbp su6 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu6 vdd su6 {33k*rscale}
Npu7 pu vbp su7 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu7 vdd su7 {33k*rscale}
Npu8 pu vbp su8 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu8 vdd su8 {33k*rscale}
Npu9 pu vbp su9 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu9 vdd su9 {33k*rscale}
Npu10 pu vbp su10 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu10 vdd su10 {33k*rscale}
Npu11 pu vbp su11 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu11 vdd su11 {33k*rscale}
Npu12 pu vbp su12 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu12 vdd su12 {33k*rscale}
Npu13 pu vbp su13 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu13 vdd su13 {33k*rscale}
Npu14 pu vbp su14 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu14 vdd su14 {33k*rscale}
Npu15 pu vbp su15 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu15 vdd su15 {33k*rscale}
Npu16 pu vbp su16 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu16 vdd su16 {33k*rscale}
Npu17 pu vbp su17 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu17 vdd su17 {33k*rscale}
Npu18 pu vbp su18 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu18 vdd su18 {33k*rscale}
Npu19 pu vbp su19 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu19 vdd su19 {33k*rscale}
Npu20 pu vbp su20 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu20 vdd su20 {33k*rscale}
Npu21 pu vbp su21 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu21 vdd su21 {33k*rscale}
Npu22 pu vbp su22 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu22 vdd su22 {33k*rscale}
Npu23 pu vbp su23 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu23 vdd su23 {33k*rscale}
Npu24 pu vbp su24 vdd pmos_lvt l=42n nfin=2 $ unit at 1.7 uA, two fins keep vsd low at 0.45 V on ss
Rpu24 vdd su24 {33k*rscale}

* output switches
Nsun pu up vcp vss nmos_slvt l=21n nfin=10 $ transmission gate near 0.5 kohm, about 20 mV at 40 uA
Nsup pu up_b vcp vdd pmos_slvt l=21n nfin=10 $ pmos half of the up gate
Nsdn nd dn vcp vss nmos_slvt l=21n nfin=10 $ transmission gate near 0.5 kohm, about 20 mV at 40 uA
Nsdp nd dn_b vcp vdd pmos_slvt l=21n nfin=10 $ pmos half of the down gate

* replica of the up source
Npr1 pr vbp sr1 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr1 vdd sr1 {33k*rscale}
Npr2 pr vbp sr2 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr2 vdd sr2 {33k*rscale}
Npr3 pr vbp sr3 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr3 vdd sr3 {33k*rscale}
Npr4 pr vbp sr4 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr4 vdd sr4 {33k*rscale}
Npr5 pr vbp sr5 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr5 vdd sr5 {33k*rscale}
Npr6 pr vbp sr6 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr6 vdd sr6 {33k*rscale}
Npr7 pr vbp sr7 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr7 vdd sr7 {33k*rscale}
Npr8 pr vbp sr8 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr8 vdd sr8 {33k*rscale}
Npr9 pr vbp sr9 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr9 vdd sr9 {33k*rscale}
Npr10 pr vbp sr10 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr10 vdd sr10 {33k*rscale}
Npr11 pr vbp sr11 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr11 vdd sr11 {33k*rscale}
Npr12 pr vbp sr12 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr12 vdd sr12 {33k*rscale}
Npr13 pr vbp sr13 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr13 vdd sr13 {33k*rscale}
Npr14 pr vbp sr14 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr14 vdd sr14 {33k*rscale}
Npr15 pr vbp sr15 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr15 vdd sr15 {33k*rscale}
Npr16 pr vbp sr16 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr16 vdd sr16 {33k*rscale}
Npr17 pr vbp sr17 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr17 vdd sr17 {33k*rscale}
Npr18 pr vbp sr18 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr18 vdd sr18 {33k*rscale}
Npr19 pr vbp sr19 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr19 vdd sr19 {33k*rscale}
Npr20 pr vbp sr20 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr20 vdd sr20 {33k*rscale}
Npr21 pr vbp sr21 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr21 vdd sr21 {33k*rscale}
Npr22 pr vbp sr22 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr22 vdd sr22 {33k*rscale}
Npr23 pr vbp sr23 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr23 vdd sr23 {33k*rscale}
Npr24 pr vbp sr24 vdd pmos_lvt l=42n nfin=2 $ copy of an up unit
Rpr24 vdd sr24 {33k*rscale}

* replica switches, always on
Nrun pr vdd vrep vss nmos_slvt l=21n nfin=10 $ copy of the up gate
Nrup pr vss vrep vdd pmos_slvt l=21n nfin=10 $ copy of the up gate
Nrdn nr vdd vrep vss nmos_slvt l=21n nfin=10 $ copy of the down gate
Nrdp nr vss vrep vdd pmos_slvt l=21n nfin=10 $ copy of the down gate

* replica of the down sink
Nnr1 nr vbn sq1 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr1 sq1 vss {39k*rscale}
Nnr2 nr vbn sq2 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr2 sq2 vss {39k*rscale}
Nnr3 nr vbn sq3 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr3 sq3 vss {39k*rscale}
Nnr4 nr vbn sq4 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr4 sq4 vss {39k*rscale}
Nnr5 nr vbn sq5 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr5 sq5 vss {39k*rscale}
Nnr6 nr vbn sq6 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr6 sq6 vss {39k*rscale}
Nnr7 nr vbn sq7 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr7 sq7 vss {39k*rscale}
Nnr8 nr vbn sq8 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr8 sq8 vss {39k*rscale}
Nnr9 nr vbn sq9 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr9 sq9 vss {39k*rscale}
Nnr10 nr vbn sq10 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr10 sq10 vss {39k*rscale}
Nnr11 nr vbn sq11 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr11 sq11 vss {39k*rscale}
Nnr12 nr vbn sq12 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr12 sq12 vss {39k*rscale}
Nnr13 nr vbn sq13 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr13 sq13 vss {39k*rscale}
Nnr14 nr vbn sq14 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr14 sq14 vss {39k*rscale}
Nnr15 nr vbn sq15 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr15 sq15 vss {39k*rscale}
Nnr16 nr vbn sq16 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr16 sq16 vss {39k*rscale}
Nnr17 nr vbn sq17 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr17 sq17 vss {39k*rscale}
Nnr18 nr vbn sq18 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr18 sq18 vss {39k*rscale}
Nnr19 nr vbn sq19 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr19 sq19 vss {39k*rscale}
Nnr20 nr vbn sq20 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr20 sq20 vss {39k*rscale}
Nnr21 nr vbn sq21 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr21 sq21 vss {39k*rscale}
Nnr22 nr vbn sq22 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr22 sq22 vss {39k*rscale}
Nnr23 nr vbn sq23 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr23 sq23 vss {39k*rscale}
Nnr24 nr vbn sq24 vss nmos_lvt l=42n nfin=1 $ copy of a down unit
Rnr24 sq24 vss {39k*rscale}

* replica amplifier
* vbp rises with vrep, so the loop holds vrep at vcp and the up current equal to the down current
Nat tail vbn vss vss nmos_lvt l=42n nfin=1 $ tail near 5 uA from the sink bias
Nap ampd vrep tail vss nmos_slvt l=84n nfin=4 $ low vt keeps the pair on with a 0.25 V input
Nam vbp vcp tail vss nmos_slvt l=84n nfin=4 $ matches the other input
Nlp ampd ampd vdd vdd pmos_lvt l=84n nfin=2 $ mirror load, long for gain
Nlm vbp ampd vdd vdd pmos_lvt l=84n nfin=2 $ mirror load, long for gain
Cc vbp vdd {1p*cscale}

* enable
Nenp en_b en vdd vdd pmos_lvt l=21n nfin=1 $ minimum inverter
Nenn en_b en vss vss nmos_lvt l=21n nfin=1 $ minimum inverter
Noffn vbn en_b vss vss nmos_lvt l=21n nfin=2 $ outruns the 6.7 uA mirror when disabled
Noffp vbp en vdd vdd pmos_lvt l=21n nfin=2 $ holds the sources off when disabled

* wire load
Cw_vbn vbn vss 0.15f
Cw_nd nd vss 0.15f
Cw_pu pu vss 0.15f
Cw_vbp vbp vss 0.15f
Cw_pr pr vss 0.15f
Cw_nr nr vss 0.15f
Cw_vrep vrep vss 0.15f
Cw_tail tail vss 0.15f
Cw_ampd ampd vss 0.15f
Cw_en_b en_b vss 0.15f
Cw_sb1 sb1 vss 0.15f
Cw_sb2 sb2 vss 0.15f
Cw_sb3 sb3 vss 0.15f
Cw_sb4 sb4 vss 0.15f
Cw_sd1 sd1 vss 0.15f
Cw_sd2 sd2 vss 0.15f
Cw_sd3 sd3 vss 0.15f
Cw_sd4 sd4 vss 0.15f
Cw_sd5 sd5 vss 0.15f
Cw_sd6 sd6 vss 0.15f
Cw_sd7 sd7 vss 0.15f
Cw_sd8 sd8 vss 0.15f
Cw_sd9 sd9 vss 0.15f
Cw_sd10 sd10 vss 0.15f
Cw_sd11 sd11 vss 0.15f
Cw_sd12 sd12 vss 0.15f
Cw_sd13 sd13 vss 0.15f
Cw_sd14 sd14 vss 0.15f
Cw_sd15 sd15 vss 0.15f
Cw_sd16 sd16 vss 0.15f
Cw_sd17 sd17 vss 0.15f
Cw_sd18 sd18 vss 0.15f
Cw_sd19 sd19 vss 0.15f
Cw_sd20 sd20 vss 0.15f
Cw_sd21 sd21 vss 0.15f
Cw_sd22 sd22 vss 0.15f
Cw_sd23 sd23 vss 0.15f
Cw_sd24 sd24 vss 0.15f
Cw_su1 su1 vss 0.15f
Cw_su2 su2 vss 0.15f
Cw_su3 su3 vss 0.15f
Cw_su4 su4 vss 0.15f
Cw_su5 su5 vss 0.15f
Cw_su6 su6 vss 0.15f
Cw_su7 su7 vss 0.15f
Cw_su8 su8 vss 0.15f
Cw_su9 su9 vss 0.15f
Cw_su10 su10 vss 0.15f
Cw_su11 su11 vss 0.15f
Cw_su12 su12 vss 0.15f
Cw_su13 su13 vss 0.15f
Cw_su14 su14 vss 0.15f
Cw_su15 su15 vss 0.15f
Cw_su16 su16 vss 0.15f
Cw_su17 su17 vss 0.15f
Cw_su18 su18 vss 0.15f
Cw_su19 su19 vss 0.15f
Cw_su20 su20 vss 0.15f
Cw_su21 su21 vss 0.15f
Cw_su22 su22 vss 0.15f
Cw_su23 su23 vss 0.15f
Cw_su24 su24 vss 0.15f
Cw_sr1 sr1 vss 0.15f
Cw_sr2 sr2 vss 0.15f
Cw_sr3 sr3 vss 0.15f
Cw_sr4 sr4 vss 0.15f
Cw_sr5 sr5 vss 0.15f
Cw_sr6 sr6 vss 0.15f
Cw_sr7 sr7 vss 0.15f
Cw_sr8 sr8 vss 0.15f
Cw_sr9 sr9 vss 0.15f
Cw_sr10 sr10 vss 0.15f
Cw_sr11 sr11 vss 0.15f
Cw_sr12 sr12 vss 0.15f
Cw_sr13 sr13 vss 0.15f
Cw_sr14 sr14 vss 0.15f
Cw_sr15 sr15 vss 0.15f
Cw_sr16 sr16 vss 0.15f
Cw_sr17 sr17 vss 0.15f
Cw_sr18 sr18 vss 0.15f
Cw_sr19 sr19 vss 0.15f
Cw_sr20 sr20 vss 0.15f
Cw_sr21 sr21 vss 0.15f
Cw_sr22 sr22 vss 0.15f
Cw_sr23 sr23 vss 0.15f
Cw_sr24 sr24 vss 0.15f
Cw_sq1 sq1 vss 0.15f
Cw_sq2 sq2 vss 0.15f
Cw_sq3 sq3 vss 0.15f
Cw_sq4 sq4 vss 0.15f
Cw_sq5 sq5 vss 0.15f
Cw_sq6 sq6 vss 0.15f
Cw_sq7 sq7 vss 0.15f
Cw_sq8 sq8 vss 0.15f
Cw_sq9 sq9 vss 0.15f
Cw_sq10 sq10 vss 0.15f
Cw_sq11 sq11 vss 0.15f
Cw_sq12 sq12 vss 0.15f
Cw_sq13 sq13 vss 0.15f
Cw_sq14 sq14 vss 0.15f
Cw_sq15 sq15 vss 0.15f
Cw_sq16 sq16 vss 0.15f
Cw_sq17 sq17 vss 0.15f
Cw_sq18 sq18 vss 0.15f
Cw_sq19 sq19 vss 0.15f
Cw_sq20 sq20 vss 0.15f
Cw_sq21 sq21 vss 0.15f
Cw_sq22 sq22 vss 0.15f
Cw_sq23 sq23 vss 0.15f
Cw_sq24 sq24 vss 0.15f
.ends cp
