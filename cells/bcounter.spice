.subckt bcounter clk load b0 b1 tcb nz vdd vss
* local clock
Nclock_b_p ckb clk vdd vdd pmos_lvt l=21n nfin=2 $ clocks two flops
Nclock_b_n ckb clk vss vss nmos_lvt l=21n nfin=1 $ clocks two flops
Nclock_p ck ckb vdd vdd pmos_lvt l=21n nfin=2 $ clocks two flops
Nclock_n ck ckb vss vss nmos_lvt l=21n nfin=1 $ clocks two flops

* bit 0
Nbit0_pass_n bit0_master ckb next0 vss nmos_lvt l=21n nfin=1 $ one fin settles the master well within a divided period
Nbit0_pass_p bit0_master ck next0 vdd pmos_lvt l=21n nfin=1 $ one fin settles the master well within a divided period
Nbit0_inv_p bit0_masterb bit0_master vdd vdd pmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nbit0_inv_n bit0_masterb bit0_master vss vss nmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nbit0_hold_p1 bit0_hold_up bit0_masterb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit0_hold_p2 bit0_master ckb bit0_hold_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit0_hold_n2 bit0_master ck bit0_hold_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit0_hold_n1 bit0_hold_dn bit0_masterb vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit0_slave_n bit0_slave ck bit0_masterb vss nmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nbit0_slave_p bit0_slave ckb bit0_masterb vdd pmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nbit0_out_p c0 bit0_slave vdd vdd pmos_lvt l=21n nfin=1 $ one fin drives the next-state gates
Nbit0_out_n c0 bit0_slave vss vss nmos_lvt l=21n nfin=1 $ one fin drives the next-state gates
Nbit0_keep_p1 bit0_keep_up c0 vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nbit0_keep_p2 bit0_slave ck bit0_keep_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nbit0_keep_n2 bit0_slave ckb bit0_keep_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nbit0_keep_n1 bit0_keep_dn c0 vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave

* bit 1
Nbit1_pass_n bit1_master ckb next1 vss nmos_lvt l=21n nfin=1 $ one fin settles the master well within a divided period
Nbit1_pass_p bit1_master ck next1 vdd pmos_lvt l=21n nfin=1 $ one fin settles the master well within a divided period
Nbit1_inv_p bit1_masterb bit1_master vdd vdd pmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nbit1_inv_n bit1_masterb bit1_master vss vss nmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nbit1_hold_p1 bit1_hold_up bit1_masterb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit1_hold_p2 bit1_master ckb bit1_hold_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit1_hold_n2 bit1_master ck bit1_hold_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit1_hold_n1 bit1_hold_dn bit1_masterb vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit1_slave_n bit1_slave ck bit1_masterb vss nmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nbit1_slave_p bit1_slave ckb bit1_masterb vdd pmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nbit1_out_p c1 bit1_slave vdd vdd pmos_lvt l=21n nfin=1 $ one fin drives the next-state gates
Nbit1_out_n c1 bit1_slave vss vss nmos_lvt l=21n nfin=1 $ one fin drives the next-state gates
Nbit1_keep_p1 bit1_keep_up c1 vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nbit1_keep_p2 bit1_slave ck bit1_keep_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nbit1_keep_n2 bit1_slave ckb bit1_keep_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nbit1_keep_n1 bit1_keep_dn c1 vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave

* complements
Nc0_inv_p c0b c0 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, two nor inputs
Nc0_inv_n c0b c0 vss vss nmos_lvt l=21n nfin=1 $ minimum, two nor inputs
Nc1_inv_p c1b c1 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, two nor inputs
Nc1_inv_n c1b c1 vss vss nmos_lvt l=21n nfin=1 $ minimum, two nor inputs

* decrement, holding at zero
Ndec0_pa dec0_up c1b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, set for three to two and two to one
Ndec0_pb dec0 c0 dec0_up vdd pmos_lvt l=21n nfin=1 $ minimum, set for three to two and two to one
Ndec0_na dec0 c1b vss vss nmos_lvt l=21n nfin=1 $ minimum, set for three to two and two to one
Ndec0_nb dec0 c0 vss vss nmos_lvt l=21n nfin=1 $ minimum, set for three to two and two to one
Ndec1_pa dec1_up c1b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, set for three to two only
Ndec1_pb dec1 c0b dec1_up vdd pmos_lvt l=21n nfin=1 $ minimum, set for three to two only
Ndec1_na dec1 c1b vss vss nmos_lvt l=21n nfin=1 $ minimum, set for three to two only
Ndec1_nb dec1 c0b vss vss nmos_lvt l=21n nfin=1 $ minimum, set for three to two only

* terminal count
Ntcb_pa tcb_up c1 vdd vdd pmos_lvt l=21n nfin=2 $ drives the modulus flop across a block net
Ntcb_pb tcb c0b tcb_up vdd pmos_lvt l=21n nfin=2 $ drives the modulus flop across a block net
Ntcb_na tcb c1 vss vss nmos_lvt l=21n nfin=2 $ drives the modulus flop across a block net
Ntcb_nb tcb c0b vss vss nmos_lvt l=21n nfin=2 $ drives the modulus flop across a block net

* nonzero word
Nzero_pa zero_up b1 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, one inverter load
Nzero_pb zero b0 zero_up vdd pmos_lvt l=21n nfin=1 $ minimum, one inverter load
Nzero_na zero b1 vss vss nmos_lvt l=21n nfin=1 $ minimum, one inverter load
Nzero_nb zero b0 vss vss nmos_lvt l=21n nfin=1 $ minimum, one inverter load
Nnz_p nz zero vdd vdd pmos_lvt l=21n nfin=2 $ drives the modulus flop across a block net
Nnz_n nz zero vss vss nmos_lvt l=21n nfin=2 $ drives the modulus flop across a block net

* reload
Nload_inv_p loadb load vdd vdd pmos_lvt l=21n nfin=1 $ minimum, two pass-gate pairs
Nload_inv_n loadb load vss vss nmos_lvt l=21n nfin=1 $ minimum, two pass-gate pairs
Nnext0_load_n next0 load b0 vss nmos_lvt l=21n nfin=1 $ minimum, loads b0
Nnext0_load_p next0 loadb b0 vdd pmos_lvt l=21n nfin=1 $ minimum, loads b0
Nnext0_count_n next0 loadb dec0 vss nmos_lvt l=21n nfin=1 $ minimum, counts bit 0
Nnext0_count_p next0 load dec0 vdd pmos_lvt l=21n nfin=1 $ minimum, counts bit 0
Nnext1_load_n next1 load b1 vss nmos_lvt l=21n nfin=1 $ minimum, loads b1
Nnext1_load_p next1 loadb b1 vdd pmos_lvt l=21n nfin=1 $ minimum, loads b1
Nnext1_count_n next1 loadb dec1 vss nmos_lvt l=21n nfin=1 $ minimum, counts bit 1
Nnext1_count_p next1 load dec1 vdd pmos_lvt l=21n nfin=1 $ minimum, counts bit 1

* wire load
Cw_ckb ckb vss {0.15f*wire_div}
Cw_ck ck vss {0.15f*wire_div}
Cw_bit0_master bit0_master vss {0.15f*wire_div}
Cw_next0 next0 vss {0.15f*wire_div}
Cw_bit0_masterb bit0_masterb vss {0.15f*wire_div}
Cw_bit0_hold_up bit0_hold_up vss {0.15f*wire_div}
Cw_bit0_hold_dn bit0_hold_dn vss {0.15f*wire_div}
Cw_bit0_slave bit0_slave vss {0.15f*wire_div}
Cw_c0 c0 vss {0.15f*wire_div}
Cw_bit0_keep_up bit0_keep_up vss {0.15f*wire_div}
Cw_bit0_keep_dn bit0_keep_dn vss {0.15f*wire_div}
Cw_bit1_master bit1_master vss {0.15f*wire_div}
Cw_next1 next1 vss {0.15f*wire_div}
Cw_bit1_masterb bit1_masterb vss {0.15f*wire_div}
Cw_bit1_hold_up bit1_hold_up vss {0.15f*wire_div}
Cw_bit1_hold_dn bit1_hold_dn vss {0.15f*wire_div}
Cw_bit1_slave bit1_slave vss {0.15f*wire_div}
Cw_c1 c1 vss {0.15f*wire_div}
Cw_bit1_keep_up bit1_keep_up vss {0.15f*wire_div}
Cw_bit1_keep_dn bit1_keep_dn vss {0.15f*wire_div}
Cw_c0b c0b vss {0.15f*wire_div}
Cw_c1b c1b vss {0.15f*wire_div}
Cw_dec0_up dec0_up vss {0.15f*wire_div}
Cw_dec0 dec0 vss {0.15f*wire_div}
Cw_dec1_up dec1_up vss {0.15f*wire_div}
Cw_dec1 dec1 vss {0.15f*wire_div}
Cw_tcb_up tcb_up vss {0.15f*wire_div}
Cw_zero_up zero_up vss {0.15f*wire_div}
Cw_zero zero vss {0.15f*wire_div}
Cw_loadb loadb vss {0.15f*wire_div}
.ends bcounter
