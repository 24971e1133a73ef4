.subckt ring vbn vbp seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 en out vdd vss

* stage 1
Nhv1 hd1 vbp vdd vdd pmos_slvt l=42n nfin=400 $ tuned header, 6.25x the converter's vbp diode
Np1 ph1 out hd1 vdd pmos_slvt l=86n nfin=300 $ long channel sets the band 15 delay and cuts flicker, 1.25x the nmos
Nn1 ph1 out ft1 vss nmos_slvt l=86n nfin=240 $ long channel sets the band 15 delay and cuts flicker, width sets about 1.4 mW
Nfv1 ft1 vbn vss vss nmos_slvt l=42n nfin=320 $ tuned footer, 5x the converter's vbn diode
cw_hd1 hd1 vss {0.15f*wire_ring}
cw_ft1 ft1 vss {0.15f*wire_ring}
cw_ph1 ph1 vss {0.15f*wire_ring}

* stage 1 bank
C1_0 ph1 sw1_0 {13.17f*cscale}
N1s0 sw1_0 seg0 vss vss nmos_lvt l=21n nfin=13 $ one fin per fF, about 5 ps with its capacitor
cw1_0 sw1_0 vss {0.15f*wire_ring}
C1_1 ph1 sw1_1 {12.39f*cscale}
N1s1 sw1_1 seg1 vss vss nmos_lvt l=21n nfin=12 $ one fin per fF, about 5 ps with its capacitor
cw1_1 sw1_1 vss {0.15f*wire_ring}
C1_2 ph1 sw1_2 {11.56f*cscale}
N1s2 sw1_2 seg2 vss vss nmos_lvt l=21n nfin=12 $ one fin per fF, about 5 ps with its capacitor
cw1_2 sw1_2 vss {0.15f*wire_ring}
C1_3 ph1 sw1_3 {10.94f*cscale}
N1s3 sw1_3 seg3 vss vss nmos_lvt l=21n nfin=11 $ one fin per fF, about 5 ps with its capacitor
cw1_3 sw1_3 vss {0.15f*wire_ring}
C1_4 ph1 sw1_4 {10.38f*cscale}
N1s4 sw1_4 seg4 vss vss nmos_lvt l=21n nfin=10 $ one fin per fF, about 5 ps with its capacitor
cw1_4 sw1_4 vss {0.15f*wire_ring}
C1_5 ph1 sw1_5 {9.74f*cscale}
N1s5 sw1_5 seg5 vss vss nmos_lvt l=21n nfin=10 $ one fin per fF, about 5 ps with its capacitor
cw1_5 sw1_5 vss {0.15f*wire_ring}
C1_6 ph1 sw1_6 {9.32f*cscale}
N1s6 sw1_6 seg6 vss vss nmos_lvt l=21n nfin=9 $ one fin per fF, about 5 ps with its capacitor
cw1_6 sw1_6 vss {0.15f*wire_ring}
C1_7 ph1 sw1_7 {8.82f*cscale}
N1s7 sw1_7 seg7 vss vss nmos_lvt l=21n nfin=9 $ one fin per fF, about 5 ps with its capacitor
cw1_7 sw1_7 vss {0.15f*wire_ring}
C1_8 ph1 sw1_8 {8.56f*cscale}
N1s8 sw1_8 seg8 vss vss nmos_lvt l=21n nfin=9 $ one fin per fF, about 5 ps with its capacitor
cw1_8 sw1_8 vss {0.15f*wire_ring}
C1_9 ph1 sw1_9 {8.1f*cscale}
N1s9 sw1_9 seg9 vss vss nmos_lvt l=21n nfin=8 $ one fin per fF, about 5 ps with its capacitor
cw1_9 sw1_9 vss {0.15f*wire_ring}
C1_10 ph1 sw1_10 {7.75f*cscale}
N1s10 sw1_10 seg10 vss vss nmos_lvt l=21n nfin=8 $ one fin per fF, about 5 ps with its capacitor
cw1_10 sw1_10 vss {0.15f*wire_ring}
C1_11 ph1 sw1_11 {7.51f*cscale}
N1s11 sw1_11 seg11 vss vss nmos_lvt l=21n nfin=8 $ one fin per fF, about 5 ps with its capacitor
cw1_11 sw1_11 vss {0.15f*wire_ring}
C1_12 ph1 sw1_12 {7.32f*cscale}
N1s12 sw1_12 seg12 vss vss nmos_lvt l=21n nfin=7 $ one fin per fF, about 5 ps with its capacitor
cw1_12 sw1_12 vss {0.15f*wire_ring}
C1_13 ph1 sw1_13 {7.23f*cscale}
N1s13 sw1_13 seg13 vss vss nmos_lvt l=21n nfin=7 $ one fin per fF, about 5 ps with its capacitor
cw1_13 sw1_13 vss {0.15f*wire_ring}
C1_14 ph1 sw1_14 {7.38f*cscale}
N1s14 sw1_14 seg14 vss vss nmos_lvt l=21n nfin=7 $ one fin per fF, about 5 ps with its capacitor
cw1_14 sw1_14 vss {0.15f*wire_ring}

* stage 2
Nhv2 hd2 vbp vdd vdd pmos_slvt l=42n nfin=400 $ tuned header, 6.25x the converter's vbp diode
Np2 ph2 ph1 hd2 vdd pmos_slvt l=86n nfin=300 $ long channel sets the band 15 delay and cuts flicker, 1.25x the nmos
Nn2 ph2 ph1 ft2 vss nmos_slvt l=86n nfin=240 $ long channel sets the band 15 delay and cuts flicker, width sets about 1.4 mW
Nfv2 ft2 vbn vss vss nmos_slvt l=42n nfin=320 $ tuned footer, 5x the converter's vbn diode
cw_hd2 hd2 vss {0.15f*wire_ring}
cw_ft2 ft2 vss {0.15f*wire_ring}
cw_ph2 ph2 vss {0.15f*wire_ring}

* stage 2 bank
C2_0 ph2 sw2_0 {13.17f*cscale}
N2s0 sw2_0 seg0 vss vss nmos_lvt l=21n nfin=13 $ one fin per fF, about 5 ps with its capacitor
cw2_0 sw2_0 vss {0.15f*wire_ring}
C2_1 ph2 sw2_1 {12.39f*cscale}
N2s1 sw2_1 seg1 vss vss nmos_lvt l=21n nfin=12 $ one fin per fF, about 5 ps with its capacitor
cw2_1 sw2_1 vss {0.15f*wire_ring}
C2_2 ph2 sw2_2 {11.56f*cscale}
N2s2 sw2_2 seg2 vss vss nmos_lvt l=21n nfin=12 $ one fin per fF, about 5 ps with its capacitor
cw2_2 sw2_2 vss {0.15f*wire_ring}
C2_3 ph2 sw2_3 {10.94f*cscale}
N2s3 sw2_3 seg3 vss vss nmos_lvt l=21n nfin=11 $ one fin per fF, about 5 ps with its capacitor
cw2_3 sw2_3 vss {0.15f*wire_ring}
C2_4 ph2 sw2_4 {10.38f*cscale}
N2s4 sw2_4 seg4 vss vss nmos_lvt l=21n nfin=10 $ one fin per fF, about 5 ps with its capacitor
cw2_4 sw2_4 vss {0.15f*wire_ring}
C2_5 ph2 sw2_5 {9.74f*cscale}
N2s5 sw2_5 seg5 vss vss nmos_lvt l=21n nfin=10 $ one fin per fF, about 5 ps with its capacitor
cw2_5 sw2_5 vss {0.15f*wire_ring}
C2_6 ph2 sw2_6 {9.32f*cscale}
N2s6 sw2_6 seg6 vss vss nmos_lvt l=21n nfin=9 $ one fin per fF, about 5 ps with its capacitor
cw2_6 sw2_6 vss {0.15f*wire_ring}
C2_7 ph2 sw2_7 {8.82f*cscale}
N2s7 sw2_7 seg7 vss vss nmos_lvt l=21n nfin=9 $ one fin per fF, about 5 ps with its capacitor
cw2_7 sw2_7 vss {0.15f*wire_ring}
C2_8 ph2 sw2_8 {8.56f*cscale}
N2s8 sw2_8 seg8 vss vss nmos_lvt l=21n nfin=9 $ one fin per fF, about 5 ps with its capacitor
cw2_8 sw2_8 vss {0.15f*wire_ring}
C2_9 ph2 sw2_9 {8.1f*cscale}
N2s9 sw2_9 seg9 vss vss nmos_lvt l=21n nfin=8 $ one fin per fF, about 5 ps with its capacitor
cw2_9 sw2_9 vss {0.15f*wire_ring}
C2_10 ph2 sw2_10 {7.75f*cscale}
N2s10 sw2_10 seg10 vss vss nmos_lvt l=21n nfin=8 $ one fin per fF, about 5 ps with its capacitor
cw2_10 sw2_10 vss {0.15f*wire_ring}
C2_11 ph2 sw2_11 {7.51f*cscale}
N2s11 sw2_11 seg11 vss vss nmos_lvt l=21n nfin=8 $ one fin per fF, about 5 ps with its capacitor
cw2_11 sw2_11 vss {0.15f*wire_ring}
C2_12 ph2 sw2_12 {7.32f*cscale}
N2s12 sw2_12 seg12 vss vss nmos_lvt l=21n nfin=7 $ one fin per fF, about 5 ps with its capacitor
cw2_12 sw2_12 vss {0.15f*wire_ring}
C2_13 ph2 sw2_13 {7.23f*cscale}
N2s13 sw2_13 seg13 vss vss nmos_lvt l=21n nfin=7 $ one fin per fF, about 5 ps with its capacitor
cw2_13 sw2_13 vss {0.15f*wire_ring}
C2_14 ph2 sw2_14 {7.38f*cscale}
N2s14 sw2_14 seg14 vss vss nmos_lvt l=21n nfin=7 $ one fin per fF, about 5 ps with its capacitor
cw2_14 sw2_14 vss {0.15f*wire_ring}

* stage 3
Nhv3 hd3 vbp vdd vdd pmos_slvt l=42n nfin=400 $ tuned header, 6.25x the converter's vbp diode
Np3 out ph2 hd3 vdd pmos_slvt l=86n nfin=300 $ long channel sets the band 15 delay and cuts flicker, 1.25x the nmos
Nn3 out ph2 ft3 vss nmos_slvt l=86n nfin=240 $ long channel sets the band 15 delay and cuts flicker, width sets about 1.4 mW
Nfv3 ft3 vbn vss vss nmos_slvt l=42n nfin=320 $ tuned footer, 5x the converter's vbn diode
cw_hd3 hd3 vss {0.15f*wire_ring}
cw_ft3 ft3 vss {0.15f*wire_ring}

* stage 3 bank
C3_0 out sw3_0 {13.17f*cscale}
N3s0 sw3_0 seg0 vss vss nmos_lvt l=21n nfin=13 $ one fin per fF, about 5 ps with its capacitor
cw3_0 sw3_0 vss {0.15f*wire_ring}
C3_1 out sw3_1 {12.39f*cscale}
N3s1 sw3_1 seg1 vss vss nmos_lvt l=21n nfin=12 $ one fin per fF, about 5 ps with its capacitor
cw3_1 sw3_1 vss {0.15f*wire_ring}
C3_2 out sw3_2 {11.56f*cscale}
N3s2 sw3_2 seg2 vss vss nmos_lvt l=21n nfin=12 $ one fin per fF, about 5 ps with its capacitor
cw3_2 sw3_2 vss {0.15f*wire_ring}
C3_3 out sw3_3 {10.94f*cscale}
N3s3 sw3_3 seg3 vss vss nmos_lvt l=21n nfin=11 $ one fin per fF, about 5 ps with its capacitor
cw3_3 sw3_3 vss {0.15f*wire_ring}
C3_4 out sw3_4 {10.38f*cscale}
N3s4 sw3_4 seg4 vss vss nmos_lvt l=21n nfin=10 $ one fin per fF, about 5 ps with its capacitor
cw3_4 sw3_4 vss {0.15f*wire_ring}
C3_5 out sw3_5 {9.74f*cscale}
N3s5 sw3_5 seg5 vss vss nmos_lvt l=21n nfin=10 $ one fin per fF, about 5 ps with its capacitor
cw3_5 sw3_5 vss {0.15f*wire_ring}
C3_6 out sw3_6 {9.32f*cscale}
N3s6 sw3_6 seg6 vss vss nmos_lvt l=21n nfin=9 $ one fin per fF, about 5 ps with its capacitor
cw3_6 sw3_6 vss {0.15f*wire_ring}
C3_7 out sw3_7 {8.82f*cscale}
N3s7 sw3_7 seg7 vss vss nmos_lvt l=21n nfin=9 $ one fin per fF, about 5 ps with its capacitor
cw3_7 sw3_7 vss {0.15f*wire_ring}
C3_8 out sw3_8 {8.56f*cscale}
N3s8 sw3_8 seg8 vss vss nmos_lvt l=21n nfin=9 $ one fin per fF, about 5 ps with its capacitor
cw3_8 sw3_8 vss {0.15f*wire_ring}
C3_9 out sw3_9 {8.1f*cscale}
N3s9 sw3_9 seg9 vss vss nmos_lvt l=21n nfin=8 $ one fin per fF, about 5 ps with its capacitor
cw3_9 sw3_9 vss {0.15f*wire_ring}
C3_10 out sw3_10 {7.75f*cscale}
N3s10 sw3_10 seg10 vss vss nmos_lvt l=21n nfin=8 $ one fin per fF, about 5 ps with its capacitor
cw3_10 sw3_10 vss {0.15f*wire_ring}
C3_11 out sw3_11 {7.51f*cscale}
N3s11 sw3_11 seg11 vss vss nmos_lvt l=21n nfin=8 $ one fin per fF, about 5 ps with its capacitor
cw3_11 sw3_11 vss {0.15f*wire_ring}
C3_12 out sw3_12 {7.32f*cscale}
N3s12 sw3_12 seg12 vss vss nmos_lvt l=21n nfin=7 $ one fin per fF, about 5 ps with its capacitor
cw3_12 sw3_12 vss {0.15f*wire_ring}
C3_13 out sw3_13 {7.23f*cscale}
N3s13 sw3_13 seg13 vss vss nmos_lvt l=21n nfin=7 $ one fin per fF, about 5 ps with its capacitor
cw3_13 sw3_13 vss {0.15f*wire_ring}
C3_14 out sw3_14 {7.38f*cscale}
N3s14 sw3_14 seg14 vss vss nmos_lvt l=21n nfin=7 $ one fin per fF, about 5 ps with its capacitor
cw3_14 sw3_14 vss {0.15f*wire_ring}

* enable
Nk out en vdd vdd pmos_lvt l=21n nfin=2 $ holds out high while disabled so that every start begins alike
.ends ring
