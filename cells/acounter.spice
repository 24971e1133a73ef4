.subckt acounter clk a0 a1 a2 load tc vdd vss
* local clock
Nclock_b_p ckb clk vdd vdd pmos_lvt l=21n nfin=3 $ clocks four flops
Nclock_b_n ckb clk vss vss nmos_lvt l=21n nfin=2 $ clocks four flops
Nclock_p ck ckb vdd vdd pmos_lvt l=21n nfin=3 $ clocks four flops
Nclock_n ck ckb vss vss nmos_lvt l=21n nfin=2 $ clocks four flops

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

* bit 2
Nbit2_pass_n bit2_master ckb next2 vss nmos_lvt l=21n nfin=1 $ one fin settles the master well within a divided period
Nbit2_pass_p bit2_master ck next2 vdd pmos_lvt l=21n nfin=1 $ one fin settles the master well within a divided period
Nbit2_inv_p bit2_masterb bit2_master vdd vdd pmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nbit2_inv_n bit2_masterb bit2_master vss vss nmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nbit2_hold_p1 bit2_hold_up bit2_masterb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit2_hold_p2 bit2_master ckb bit2_hold_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit2_hold_n2 bit2_master ck bit2_hold_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit2_hold_n1 bit2_hold_dn bit2_masterb vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nbit2_slave_n bit2_slave ck bit2_masterb vss nmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nbit2_slave_p bit2_slave ckb bit2_masterb vdd pmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nbit2_out_p c2 bit2_slave vdd vdd pmos_lvt l=21n nfin=1 $ one fin drives the next-state gates
Nbit2_out_n c2 bit2_slave vss vss nmos_lvt l=21n nfin=1 $ one fin drives the next-state gates
Nbit2_keep_p1 bit2_keep_up c2 vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nbit2_keep_p2 bit2_slave ck bit2_keep_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nbit2_keep_n2 bit2_slave ckb bit2_keep_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nbit2_keep_n1 bit2_keep_dn c2 vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave

* divided clock
Ntcflop_pass_n tcflop_master ckb load vss nmos_lvt l=21n nfin=1 $ one fin settles the master well within a divided period
Ntcflop_pass_p tcflop_master ck load vdd pmos_lvt l=21n nfin=1 $ one fin settles the master well within a divided period
Ntcflop_inv_p tcflop_masterb tcflop_master vdd vdd pmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Ntcflop_inv_n tcflop_masterb tcflop_master vss vss nmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Ntcflop_hold_p1 tcflop_hold_up tcflop_masterb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Ntcflop_hold_p2 tcflop_master ckb tcflop_hold_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Ntcflop_hold_n2 tcflop_master ck tcflop_hold_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Ntcflop_hold_n1 tcflop_hold_dn tcflop_masterb vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Ntcflop_slave_n tcflop_slave ck tcflop_masterb vss nmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Ntcflop_slave_p tcflop_slave ckb tcflop_masterb vdd pmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Ntcflop_out_p tc tcflop_slave vdd vdd pmos_lvt l=21n nfin=3 $ drives the detector and the logic clock root
Ntcflop_out_n tc tcflop_slave vss vss nmos_lvt l=21n nfin=2 $ drives the detector and the logic clock root
Ntcflop_keep_p1 tcflop_keep_up tc vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Ntcflop_keep_p2 tcflop_slave ck tcflop_keep_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Ntcflop_keep_n2 tcflop_slave ckb tcflop_keep_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Ntcflop_keep_n1 tcflop_keep_dn tc vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave

* complements
Nc0_inv_p c0b c0 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, three gates and a pass gate
Nc0_inv_n c0b c0 vss vss nmos_lvt l=21n nfin=1 $ minimum, three gates and a pass gate
Nc1_inv_p c1b c1 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, one pass gate and a nand
Nc1_inv_n c1b c1 vss vss nmos_lvt l=21n nfin=1 $ minimum, one pass gate and a nand
Nc2_inv_p c2b c2 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, one pass gate
Nc2_inv_n c2b c2 vss vss nmos_lvt l=21n nfin=1 $ minimum, one pass gate

* decrement
Ndec1_keep_n dec1 c0 c1 vss nmos_lvt l=21n nfin=1 $ minimum, bit 1 is kept while c0 is set
Ndec1_keep_p dec1 c0b c1 vdd pmos_lvt l=21n nfin=1 $ minimum, bit 1 is kept while c0 is set
Ndec1_flip_n dec1 c0b c1b vss nmos_lvt l=21n nfin=1 $ minimum, bit 1 flips while c0 is clear
Ndec1_flip_p dec1 c0 c1b vdd pmos_lvt l=21n nfin=1 $ minimum, bit 1 flips while c0 is clear
Nborrowb_pa borrowb c1b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, borrow into bit 2
Nborrowb_pb borrowb c0b vdd vdd pmos_lvt l=21n nfin=1 $ minimum, borrow into bit 2
Nborrowb_na borrowb c1b borrowb_dn vss nmos_lvt l=21n nfin=1 $ minimum, borrow into bit 2
Nborrowb_nb borrowb_dn c0b vss vss nmos_lvt l=21n nfin=1 $ minimum, borrow into bit 2
Nborrow_p borrow borrowb vdd vdd pmos_lvt l=21n nfin=1 $ minimum, two pass gates
Nborrow_n borrow borrowb vss vss nmos_lvt l=21n nfin=1 $ minimum, two pass gates
Ndec2_flip_n dec2 borrow c2b vss nmos_lvt l=21n nfin=1 $ minimum, bit 2 flips on a borrow
Ndec2_flip_p dec2 borrowb c2b vdd pmos_lvt l=21n nfin=1 $ minimum, bit 2 flips on a borrow
Ndec2_keep_n dec2 borrowb c2 vss nmos_lvt l=21n nfin=1 $ minimum, bit 2 is kept without a borrow
Ndec2_keep_p dec2 borrow c2 vdd pmos_lvt l=21n nfin=1 $ minimum, bit 2 is kept without a borrow

* terminal count
* load decodes a count of one or less, so a count of zero after power-up reloads too.
Nload_pa load_up c2 vdd vdd pmos_lvt l=21n nfin=2 $ drives load across the divider
Nload_pb load c1 load_up vdd pmos_lvt l=21n nfin=2 $ drives load across the divider
Nload_na load c2 vss vss nmos_lvt l=21n nfin=2 $ drives load across the divider
Nload_nb load c1 vss vss nmos_lvt l=21n nfin=2 $ drives load across the divider
Nload_inv_p loadb load vdd vdd pmos_lvt l=21n nfin=1 $ minimum, three pass-gate pairs
Nload_inv_n loadb load vss vss nmos_lvt l=21n nfin=1 $ minimum, three pass-gate pairs

* reload
Nnext0_load_n next0 load a0 vss nmos_lvt l=21n nfin=1 $ minimum, loads a0
Nnext0_load_p next0 loadb a0 vdd pmos_lvt l=21n nfin=1 $ minimum, loads a0
Nnext0_count_n next0 loadb c0b vss nmos_lvt l=21n nfin=1 $ minimum, counts bit 0
Nnext0_count_p next0 load c0b vdd pmos_lvt l=21n nfin=1 $ minimum, counts bit 0
Nnext1_load_n next1 load a1 vss nmos_lvt l=21n nfin=1 $ minimum, loads a1
Nnext1_load_p next1 loadb a1 vdd pmos_lvt l=21n nfin=1 $ minimum, loads a1
Nnext1_count_n next1 loadb dec1 vss nmos_lvt l=21n nfin=1 $ minimum, counts bit 1
Nnext1_count_p next1 load dec1 vdd pmos_lvt l=21n nfin=1 $ minimum, counts bit 1
Nnext2_load_n next2 load a2 vss nmos_lvt l=21n nfin=1 $ minimum, loads a2
Nnext2_load_p next2 loadb a2 vdd pmos_lvt l=21n nfin=1 $ minimum, loads a2
Nnext2_count_n next2 loadb dec2 vss nmos_lvt l=21n nfin=1 $ minimum, counts bit 2
Nnext2_count_p next2 load dec2 vdd pmos_lvt l=21n nfin=1 $ minimum, counts bit 2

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
Cw_bit2_master bit2_master vss {0.15f*wire_div}
Cw_next2 next2 vss {0.15f*wire_div}
Cw_bit2_masterb bit2_masterb vss {0.15f*wire_div}
Cw_bit2_hold_up bit2_hold_up vss {0.15f*wire_div}
Cw_bit2_hold_dn bit2_hold_dn vss {0.15f*wire_div}
Cw_bit2_slave bit2_slave vss {0.15f*wire_div}
Cw_c2 c2 vss {0.15f*wire_div}
Cw_bit2_keep_up bit2_keep_up vss {0.15f*wire_div}
Cw_bit2_keep_dn bit2_keep_dn vss {0.15f*wire_div}
Cw_tcflop_master tcflop_master vss {0.15f*wire_div}
Cw_tcflop_masterb tcflop_masterb vss {0.15f*wire_div}
Cw_tcflop_hold_up tcflop_hold_up vss {0.15f*wire_div}
Cw_tcflop_hold_dn tcflop_hold_dn vss {0.15f*wire_div}
Cw_tcflop_slave tcflop_slave vss {0.15f*wire_div}
Cw_tcflop_keep_up tcflop_keep_up vss {0.15f*wire_div}
Cw_tcflop_keep_dn tcflop_keep_dn vss {0.15f*wire_div}
Cw_c0b c0b vss {0.15f*wire_div}
Cw_c1b c1b vss {0.15f*wire_div}
Cw_c2b c2b vss {0.15f*wire_div}
Cw_dec1 dec1 vss {0.15f*wire_div}
Cw_borrowb borrowb vss {0.15f*wire_div}
Cw_borrowb_dn borrowb_dn vss {0.15f*wire_div}
Cw_borrow borrow vss {0.15f*wire_div}
Cw_dec2 dec2 vss {0.15f*wire_div}
Cw_load_up load_up vss {0.15f*wire_div}
Cw_loadb loadb vss {0.15f*wire_div}
.ends acounter
