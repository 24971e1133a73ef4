.subckt pfd ref_in div hold up up_b dn dn_b vdd vss

* reference receiver
Nr1n ref_a ref_in vss vss nmos_lvt l=21n nfin=2 $ restores the 25 ps edges from the 50 ohm source
Nr1p ref_a ref_in vdd vdd pmos_lvt l=21n nfin=3 $ restores the 25 ps edges from the 50 ohm source
Nr2n ref_c ref_a vss vss nmos_lvt l=21n nfin=3 $ drives the up side's two gates
Nr2p ref_c ref_a vdd vdd pmos_lvt l=21n nfin=4 $ drives the up side's two gates

* divider input, matched to the receiver
Nd1n div_a div vss vss nmos_lvt l=21n nfin=2 $ same as the receiver so that both paths match
Nd1p div_a div vdd vdd pmos_lvt l=21n nfin=3 $ same as the receiver so that both paths match
Nd2n div_c div_a vss vss nmos_lvt l=21n nfin=3 $ same as the receiver so that both paths match
Nd2p div_c div_a vdd vdd pmos_lvt l=21n nfin=4 $ same as the receiver so that both paths match

* up side, precharged dynamic flop with reset
Nu1 ux_s rst vdd vdd pmos_lvt l=21n nfin=2 $ precharge path off during reset
Nu2 ux ref_c ux_s vdd pmos_lvt l=21n nfin=2 $ precharges ux while ref is low
Nu3 ux rst vss vss nmos_lvt l=21n nfin=2 $ reset discharges ux
Nu4 uy ux vdd vdd pmos_lvt l=21n nfin=4 $ pulls uy high once ux is discharged
Nu5 uy ref_c uy_s vss nmos_lvt l=21n nfin=4 $ evaluates on the rising edge of ref
Nu6 uy_s ux vss vss nmos_lvt l=21n nfin=4 $ enables the evaluation while ux is precharged

Nu7 uxb ux vss vss nmos_lvt l=21n nfin=1 $ keeper inverter
Nu8 uxb ux vdd vdd pmos_lvt l=21n nfin=1 $ keeper inverter
Nu9 ux uxb vss vss nmos_lvt l=84n nfin=1 $ weak keeper, holds ux while ref is high and loses to precharge and reset
Nu10 ux uxb vdd vdd pmos_lvt l=84n nfin=1 $ weak keeper, holds ux while ref is high and loses to precharge and reset
Nu11 uy ua vss vss nmos_lvt l=84n nfin=1 $ weak keeper, holds uy low after ref falls
Nu12 uy ua vdd vdd pmos_lvt l=84n nfin=1 $ weak keeper, holds uy high while ref is low

* down side, the same on div
Nn1 dx_s rst vdd vdd pmos_lvt l=21n nfin=2 $ precharge path off during reset
Nn2 dx div_c dx_s vdd pmos_lvt l=21n nfin=2 $ precharges dx while div is low
Nn3 dx rst vss vss nmos_lvt l=21n nfin=2 $ reset discharges dx
Nn4 dy dx vdd vdd pmos_lvt l=21n nfin=4 $ pulls dy high once dx is discharged
Nn5 dy div_c dy_s vss nmos_lvt l=21n nfin=4 $ evaluates on the rising edge of div
Nn6 dy_s dx vss vss nmos_lvt l=21n nfin=4 $ enables the evaluation while dx is precharged

Nn7 dxb dx vss vss nmos_lvt l=21n nfin=1 $ keeper inverter
Nn8 dxb dx vdd vdd pmos_lvt l=21n nfin=1 $ keeper inverter
Nn9 dx dxb vss vss nmos_lvt l=84n nfin=1 $ weak keeper, holds dx while div is high and loses to precharge and reset
Nn10 dx dxb vdd vdd pmos_lvt l=84n nfin=1 $ weak keeper, holds dx while div is high and loses to precharge and reset
Nn11 dy da vss vss nmos_lvt l=84n nfin=1 $ weak keeper, holds dy low after div falls
Nn12 dy da vdd vdd pmos_lvt l=84n nfin=1 $ weak keeper, holds dy high while div is low

* reset: up and down both high, through a delay that sets the pulse and removes the dead zone
Nrn1 r0 uy vss vss nmos_lvt l=21n nfin=2 $ nor of the two active-low states
Nrn2 r0 dy vss vss nmos_lvt l=21n nfin=2 $ nor of the two active-low states
Nrp1 r0_s uy vdd vdd pmos_lvt l=21n nfin=4 $ series pmos of the nor
Nrp2 r0 dy r0_s vdd pmos_lvt l=21n nfin=4 $ series pmos of the nor
Nd3n r1 r0 vss vss nmos_lvt l=21n nfin=1 $ weak delay stage
Nd3p r1 r0 vdd vdd pmos_lvt l=21n nfin=1 $ weak delay stage
Nd4n r2 r1 vss vss nmos_lvt l=21n nfin=1 $ weak delay stage
Nd4p r2 r1 vdd vdd pmos_lvt l=21n nfin=1 $ weak delay stage
Nd5n r3 r2 vss vss nmos_lvt l=21n nfin=1 $ weak delay stage
Nd5p r3 r2 vdd vdd pmos_lvt l=21n nfin=1 $ weak delay stage
Nd6n rst r3 rst_s vss nmos_lvt l=21n nfin=4 $ drives the four reset gates, same gate load on r3 as an inverter
Nd6p rst r3 vdd vdd pmos_lvt l=21n nfin=4 $ drives the four reset gates
Nh3n rst_s hold_b vss vss nmos_lvt l=21n nfin=8 $ wide, so the stack adds little to the release of reset
Nh3p rst hold_b vdd vdd pmos_lvt l=21n nfin=1 $ holds reset high, minimum to keep rst's load low

* hold, forces the reset so both outputs stay low
Nh1n hold_b hold vss vss nmos_lvt l=21n nfin=2 $ drives the hold side of the reset gate
Nh1p hold_b hold vdd vdd pmos_lvt l=21n nfin=3 $ drives the hold side of the reset gate

* up outputs, up from three inversions of uy and up_b from two
Nuo1n ua uy vss vss nmos_lvt l=21n nfin=2 $ first buffer stage
Nuo1p ua uy vdd vdd pmos_lvt l=21n nfin=3 $ first buffer stage
Nuo2n ub ua vss vss nmos_lvt l=21n nfin=3 $ second buffer stage
Nuo2p ub ua vdd vdd pmos_lvt l=21n nfin=4 $ second buffer stage
Nuo3n up ub vss vss nmos_lvt l=21n nfin=4 $ drives the pump's up switch
Nuo3p up ub vdd vdd pmos_lvt l=21n nfin=6 $ drives the pump's up switch
Nub1n up_b ua vss vss nmos_lvt l=21n nfin=4 $ drives the pump's up_b switch, one stage short of up
Nub1p up_b ua vdd vdd pmos_lvt l=21n nfin=6 $ drives the pump's up_b switch, one stage short of up

* down outputs
Ndo1n da dy vss vss nmos_lvt l=21n nfin=2 $ first buffer stage
Ndo1p da dy vdd vdd pmos_lvt l=21n nfin=3 $ first buffer stage
Ndo2n db da vss vss nmos_lvt l=21n nfin=3 $ second buffer stage
Ndo2p db da vdd vdd pmos_lvt l=21n nfin=4 $ second buffer stage
Ndo3n dn db vss vss nmos_lvt l=21n nfin=4 $ drives the pump's down switch
Ndo3p dn db vdd vdd pmos_lvt l=21n nfin=6 $ drives the pump's down switch
Ndb1n dn_b da vss vss nmos_lvt l=21n nfin=4 $ drives the pump's dn_b switch, one stage short of dn
Ndb1p dn_b da vdd vdd pmos_lvt l=21n nfin=6 $ drives the pump's dn_b switch, one stage short of dn

Cw_ref_a ref_a vss 0.15f
Cw_ref_c ref_c vss 0.15f
Cw_div_a div_a vss 0.15f
Cw_div_c div_c vss 0.15f
Cw_ux_s ux_s vss 0.15f
Cw_uxb uxb vss 0.15f
Cw_ux ux vss 0.15f
Cw_uy uy vss 0.15f
Cw_uy_s uy_s vss 0.15f
Cw_dx_s dx_s vss 0.15f
Cw_dxb dxb vss 0.15f
Cw_dx dx vss 0.15f
Cw_dy dy vss 0.15f
Cw_dy_s dy_s vss 0.15f
Cw_r0 r0 vss 0.15f
Cw_r0_s r0_s vss 0.15f
Cw_r1 r1 vss 0.15f
Cw_r2 r2 vss 0.15f
Cw_r3 r3 vss 0.15f
Cw_rst rst vss 0.15f
Cw_rst_s rst_s vss 0.15f
Cw_hold_b hold_b vss 0.15f
Cw_ua ua vss 0.15f
Cw_ub ub vss 0.15f
Cw_da da vss 0.15f
Cw_db db vss 0.15f
.ends pfd
