.subckt outbuf in clk_out clk_pre vdd vss

* input stage
Nan mid in vss vss nmos_lvt l=21n nfin=8 $ small next to the ring stage that it loads
Nap mid in vdd vdd pmos_lvt l=21n nfin=10 $ small next to the ring stage that it loads

* clock output
Nbn drv mid vss vss nmos_lvt l=21n nfin=6 $ fan-out of about three into the last stage
Nbp drv mid vdd vdd pmos_lvt l=21n nfin=8 $ fan-out of about three into the last stage
Ncn clk_out drv vss vss nmos_lvt l=21n nfin=16 $ drives four copies of itself
Ncp clk_out drv vdd vdd pmos_lvt l=21n nfin=20 $ drives four copies of itself

* prescaler output
Ndn clk_pre mid vss vss nmos_lvt l=21n nfin=6 $ separate stage so that the fo4 load does not slow the prescaler clock
Ndp clk_pre mid vdd vdd pmos_lvt l=21n nfin=8 $ separate stage so that the fo4 load does not slow the prescaler clock

cw_mid mid vss {0.15f*wire_ring}
cw_drv drv vss {0.15f*wire_ring}
.ends outbuf
