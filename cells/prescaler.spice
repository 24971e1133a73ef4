.subckt prescaler clk mc out vdd vss
* flop 1, x1b from nand(x2b, x3b)
Nmaster1_pa master1_up x3b vdd vdd pmos_rvt l=21n nfin=3 $ in series with the clock device
Nmaster1_pb master1_up x2b vdd vdd pmos_rvt l=21n nfin=3 $ in series with the clock device
Nmaster1_clk master1 clk master1_up vdd pmos_rvt l=21n nfin=3 $ matches the pull-ups above it
Nmaster1_na master1 x2b master1_dn vss nmos_rvt l=21n nfin=3 $ two in series
Nmaster1_nb master1_dn x3b vss vss nmos_rvt l=21n nfin=3 $ two in series
Neval1_pre eval1 clk vdd vdd pmos_rvt l=21n nfin=2 $ precharge has the whole low half period
Neval1_n eval1 master1 eval1_dn vss nmos_rvt l=21n nfin=4 $ fast evaluation keeps the output dip short
Neval1_clk eval1_dn clk vss vss nmos_rvt l=21n nfin=4 $ fast evaluation keeps the output dip short
Nx1b_p x1b eval1 vdd vdd pmos_rvt l=21n nfin=3 $ restores the output after a dip
Nx1b_n x1b eval1 x1b_dn vss nmos_rvt l=21n nfin=1 $ weak on purpose, sets the depth of the dip
Nx1b_clk x1b_dn clk vss vss nmos_rvt l=21n nfin=1 $ weak on purpose, sets the depth of the dip

* flop 2, x2 from x1b
Nmaster2_p master2_up x1b vdd vdd pmos_rvt l=21n nfin=3 $ in series with the clock device
Nmaster2_clk master2 clk master2_up vdd pmos_rvt l=21n nfin=3 $ matches the pull-up above it
Nmaster2_n master2 x1b vss vss nmos_rvt l=21n nfin=2 $ single pull-down
Neval2_pre eval2 clk vdd vdd pmos_rvt l=21n nfin=2 $ precharge has the whole low half period
Neval2_n eval2 master2 eval2_dn vss nmos_rvt l=21n nfin=4 $ fast evaluation keeps the output dip short
Neval2_clk eval2_dn clk vss vss nmos_rvt l=21n nfin=4 $ fast evaluation keeps the output dip short
Nx2_p x2 eval2 vdd vdd pmos_rvt l=21n nfin=4 $ x2 has the largest fan-out
Nx2_n x2 eval2 x2_dn vss nmos_rvt l=21n nfin=1 $ weak on purpose, sets the depth of the dip
Nx2_clk x2_dn clk vss vss nmos_rvt l=21n nfin=1 $ weak on purpose, sets the depth of the dip

* flop 3, x3b from nand(x2, mc)
* mc is sampled on the clk rising edge that ends the high phase of x2, the second edge
* after the one that raises out. A high mc there adds the fifth state to the cycle.
Nmaster3_pa master3_up x2 vdd vdd pmos_rvt l=21n nfin=3 $ in series with the clock device
Nmaster3_pb master3_up mc vdd vdd pmos_rvt l=21n nfin=3 $ in series with the clock device
Nmaster3_clk master3 clk master3_up vdd pmos_rvt l=21n nfin=3 $ matches the pull-ups above it
Nmaster3_na master3 x2 master3_dn vss nmos_rvt l=21n nfin=3 $ two in series
Nmaster3_nb master3_dn mc vss vss nmos_rvt l=21n nfin=3 $ two in series
Neval3_pre eval3 clk vdd vdd pmos_rvt l=21n nfin=2 $ precharge has the whole low half period
Neval3_n eval3 master3 eval3_dn vss nmos_rvt l=21n nfin=4 $ fast evaluation keeps the output dip short
Neval3_clk eval3_dn clk vss vss nmos_rvt l=21n nfin=4 $ fast evaluation keeps the output dip short
Nx3b_p x3b eval3 vdd vdd pmos_rvt l=21n nfin=3 $ restores the output after a dip
Nx3b_n x3b eval3 x3b_dn vss nmos_rvt l=21n nfin=1 $ weak on purpose, sets the depth of the dip
Nx3b_clk x3b_dn clk vss vss nmos_rvt l=21n nfin=1 $ weak on purpose, sets the depth of the dip

* x2b latch
* A flop output that stays high across a clock edge dips until its eval node falls. The
* latch only passes x2 while clk is low, so x2b and out carry no dip.
Nx2b_p x2b_up x2 vdd vdd pmos_rvt l=21n nfin=3 $ in series with the clock device
Nx2b_clk x2b clk x2b_up vdd pmos_rvt l=21n nfin=3 $ matches the pull-up above it
Nx2b_n x2b x2 vss vss nmos_rvt l=21n nfin=2 $ single pull-down

* output buffer
Nbuffer1_p buffer1 x2b vdd vdd pmos_rvt l=21n nfin=2 $ small, keeps the load on x2b low
Nbuffer1_n buffer1 x2b vss vss nmos_rvt l=21n nfin=1 $ small, keeps the load on x2b low
Nbuffer2_p buffer2 buffer1 vdd vdd pmos_rvt l=21n nfin=3 $ taper of about two
Nbuffer2_n buffer2 buffer1 vss vss nmos_rvt l=21n nfin=2 $ taper of about two
Nbuffer3_p out buffer2 vdd vdd pmos_rvt l=21n nfin=6 $ drives three counter clock inputs and the block net
Nbuffer3_n out buffer2 vss vss nmos_rvt l=21n nfin=4 $ drives three counter clock inputs and the block net

* wire load
Cw_master1_up master1_up vss {0.15f*wire_div}
Cw_x3b x3b vss {0.15f*wire_div}
Cw_x2b x2b vss {0.15f*wire_div}
Cw_master1 master1 vss {0.15f*wire_div}
Cw_master1_dn master1_dn vss {0.15f*wire_div}
Cw_eval1 eval1 vss {0.15f*wire_div}
Cw_eval1_dn eval1_dn vss {0.15f*wire_div}
Cw_x1b x1b vss {0.15f*wire_div}
Cw_x1b_dn x1b_dn vss {0.15f*wire_div}
Cw_master2_up master2_up vss {0.15f*wire_div}
Cw_master2 master2 vss {0.15f*wire_div}
Cw_eval2 eval2 vss {0.15f*wire_div}
Cw_eval2_dn eval2_dn vss {0.15f*wire_div}
Cw_x2 x2 vss {0.15f*wire_div}
Cw_x2_dn x2_dn vss {0.15f*wire_div}
Cw_master3_up master3_up vss {0.15f*wire_div}
Cw_master3 master3 vss {0.15f*wire_div}
Cw_master3_dn master3_dn vss {0.15f*wire_div}
Cw_eval3 eval3 vss {0.15f*wire_div}
Cw_eval3_dn eval3_dn vss {0.15f*wire_div}
Cw_x3b_dn x3b_dn vss {0.15f*wire_div}
Cw_x2b_up x2b_up vss {0.15f*wire_div}
Cw_buffer1 buffer1 vss {0.15f*wire_div}
Cw_buffer2 buffer2 vss {0.15f*wire_div}
.ends prescaler
