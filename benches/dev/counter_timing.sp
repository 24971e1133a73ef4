counter setup and hold of the divider word against the load edge
.param vdd=0.7 wire_div=1
.param period=571p edge=20p
.param change=1 a0_old=0 a1_old=0 a2_old=0 b0_old=0 b1_old=0 a0_new=0 a1_new=0 a2_new=0 b0_new=0 b1_new=0

vdd vdd 0 {vdd}

* load edge: an ideal clock through the prescaler's three output stages
vclk clk_src 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Nbuffer1_p buffer1 clk_src vdd vdd pmos_rvt l=21n nfin=2 $ as the prescaler's buffer1
Nbuffer1_n buffer1 clk_src 0 0 nmos_rvt l=21n nfin=1 $ as the prescaler's buffer1
Nbuffer2_p buffer2 buffer1 vdd vdd pmos_rvt l=21n nfin=3 $ as the prescaler's buffer2
Nbuffer2_n buffer2 buffer1 0 0 nmos_rvt l=21n nfin=2 $ as the prescaler's buffer2
Nbuffer3_p out buffer2 vdd vdd pmos_rvt l=21n nfin=6 $ as the prescaler's buffer3
Nbuffer3_n out buffer2 0 0 nmos_rvt l=21n nfin=4 $ as the prescaler's buffer3
cbuffer1 buffer1 0 {0.15f*wire_div}
cbuffer2 buffer2 0 {0.15f*wire_div}

* counters with the divider bench's block nets
xa out a0 a1 a2 load tc vdd 0 acounter
xb out load b0 b1 tcb nz vdd 0 bcounter
xm out load nz tcb mc vdd 0 mcretime
cout out 0 {1f*wire_div}
cload load 0 {1f*wire_div}
ctcb tcb 0 {1f*wire_div}
cnz nz 0 {1f*wire_div}
cmc mc 0 {1f*wire_div}

* detector input and logic clock root on tc, three fins as the kit's INVx1
Ntc1_p tc_pfd tc vdd vdd pmos_slvt l=20n nfin=3 $ as INVx1_ASAP7_75t_SL
Ntc1_n tc_pfd tc 0 0 nmos_slvt l=20n nfin=3 $ as INVx1_ASAP7_75t_SL
Ntc2_p tc_logic tc vdd vdd pmos_slvt l=20n nfin=3 $ as INVx1_ASAP7_75t_SL
Ntc2_n tc_logic tc 0 0 nmos_slvt l=20n nfin=3 $ as INVx1_ASAP7_75t_SL
ctc tc 0 {1f*wire_div}
ctc_pfd tc_pfd 0 0.15f
ctc_logic tc_logic 0 1f

* word: every bit moves from its old to its new level, crossing half swing at {change}
va0 a0 0 pwl(0 {vdd*a0_old} {change-edge/2} {vdd*a0_old} {change+edge/2} {vdd*a0_new})
va1 a1 0 pwl(0 {vdd*a1_old} {change-edge/2} {vdd*a1_old} {change+edge/2} {vdd*a1_new})
va2 a2 0 pwl(0 {vdd*a2_old} {change-edge/2} {vdd*a2_old} {change+edge/2} {vdd*a2_new})
vb0 b0 0 pwl(0 {vdd*b0_old} {change-edge/2} {vdd*b0_old} {change+edge/2} {vdd*b0_new})
vb1 b1 0 pwl(0 {vdd*b1_old} {change-edge/2} {vdd*b1_old} {change+edge/2} {vdd*b1_new})

.control
tran 1p 4.5n 0 1p uic
wrdata counter_timing.txt v(out) v(load) v(tc) v(a0) v(xa.c0) v(xa.c1) v(xa.c2) v(xb.c0) v(xb.c1) v(mc)
.endc
.end
