.subckt mcretime clk load nz tcb mc vdd vss
* local clock
Nclock_b_p ckb clk vdd vdd pmos_lvt l=21n nfin=2 $ clocks one flop
Nclock_b_n ckb clk vss vss nmos_lvt l=21n nfin=1 $ clocks one flop
Nclock_p ck ckb vdd vdd pmos_lvt l=21n nfin=2 $ clocks one flop
Nclock_n ck ckb vss vss nmos_lvt l=21n nfin=1 $ clocks one flop

* modulus flop
Nmodulus_pass_n modulus_master ckb next vss nmos_lvt l=21n nfin=1 $ one fin settles the master well within a divided period
Nmodulus_pass_p modulus_master ck next vdd pmos_lvt l=21n nfin=1 $ one fin settles the master well within a divided period
Nmodulus_inv_p modulus_masterb modulus_master vdd vdd pmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nmodulus_inv_n modulus_masterb modulus_master vss vss nmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nmodulus_hold_p1 modulus_hold_up modulus_masterb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nmodulus_hold_p2 modulus_master ckb modulus_hold_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nmodulus_hold_n2 modulus_master ck modulus_hold_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nmodulus_hold_n1 modulus_hold_dn modulus_masterb vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nmodulus_slave_n modulus_slave ck modulus_masterb vss nmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nmodulus_slave_p modulus_slave ckb modulus_masterb vdd pmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nmodulus_out_p mc modulus_slave vdd vdd pmos_lvt l=21n nfin=3 $ drives the prescaler modulus gate across a block net
Nmodulus_out_n mc modulus_slave vss vss nmos_lvt l=21n nfin=2 $ drives the prescaler modulus gate across a block net
Nmodulus_keep_p1 modulus_keep_up mc vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nmodulus_keep_p2 modulus_slave ck modulus_keep_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nmodulus_keep_n2 modulus_slave ckb modulus_keep_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nmodulus_keep_n1 modulus_keep_dn mc vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave

* clear on terminal count
Nmc_inv_p mcb mc vdd vdd pmos_lvt l=21n nfin=1 $ minimum, one gate load
Nmc_inv_n mcb mc vss vss nmos_lvt l=21n nfin=1 $ minimum, one gate load
Nkeep_pa keep_up mcb vdd vdd pmos_lvt l=21n nfin=1 $ minimum, holds mc until tcb
Nkeep_pb keep tcb keep_up vdd pmos_lvt l=21n nfin=1 $ minimum, holds mc until tcb
Nkeep_na keep mcb vss vss nmos_lvt l=21n nfin=1 $ minimum, holds mc until tcb
Nkeep_nb keep tcb vss vss nmos_lvt l=21n nfin=1 $ minimum, holds mc until tcb

* set on load, load first
Nload_inv_p loadb load vdd vdd pmos_lvt l=21n nfin=1 $ minimum, one pass-gate pair
Nload_inv_n loadb load vss vss nmos_lvt l=21n nfin=1 $ minimum, one pass-gate pair
Nnext_load_n next load nz vss nmos_lvt l=21n nfin=1 $ minimum, takes nz on the load edge
Nnext_load_p next loadb nz vdd pmos_lvt l=21n nfin=1 $ minimum, takes nz on the load edge
Nnext_keep_n next loadb keep vss nmos_lvt l=21n nfin=1 $ minimum, holds or clears between loads
Nnext_keep_p next load keep vdd pmos_lvt l=21n nfin=1 $ minimum, holds or clears between loads

* wire load
Cw_ckb ckb vss {0.15f*wire_div}
Cw_ck ck vss {0.15f*wire_div}
Cw_modulus_master modulus_master vss {0.15f*wire_div}
Cw_next next vss {0.15f*wire_div}
Cw_modulus_masterb modulus_masterb vss {0.15f*wire_div}
Cw_modulus_hold_up modulus_hold_up vss {0.15f*wire_div}
Cw_modulus_hold_dn modulus_hold_dn vss {0.15f*wire_div}
Cw_modulus_slave modulus_slave vss {0.15f*wire_div}
Cw_modulus_keep_up modulus_keep_up vss {0.15f*wire_div}
Cw_modulus_keep_dn modulus_keep_dn vss {0.15f*wire_div}
Cw_mcb mcb vss {0.15f*wire_div}
Cw_keep_up keep_up vss {0.15f*wire_div}
Cw_keep keep vss {0.15f*wire_div}
Cw_loadb loadb vss {0.15f*wire_div}
.ends mcretime
