.subckt phasewin clk up dn tc outside vdd vss
* local clock
Nclock_b_p ckb clk vdd vdd pmos_lvt l=21n nfin=2 $ clocks three flops, as the bcounter's input on pre_out
Nclock_b_n ckb clk vss vss nmos_lvt l=21n nfin=1 $ clocks three flops, as the bcounter's input on pre_out
Nclock_p ck ckb vdd vdd pmos_lvt l=21n nfin=2 $ clocks three flops
Nclock_n ck ckb vss vss nmos_lvt l=21n nfin=1 $ clocks three flops

* inputs
* up and dn each see one minimum inverter, so the detector's two outputs carry the same load
Nup_inv_p upb up vdd vdd pmos_lvt l=21n nfin=1 $ minimum, the only load on up
Nup_inv_n upb up vss vss nmos_lvt l=21n nfin=1 $ minimum, the only load on up
Nup_buf_p upd upb vdd vdd pmos_lvt l=21n nfin=1 $ minimum, up again for the late side's gate
Nup_buf_n upd upb vss vss nmos_lvt l=21n nfin=1 $ minimum, up again for the late side's gate
Ndn_inv_p dnb dn vdd vdd pmos_lvt l=21n nfin=1 $ minimum, the only load on dn
Ndn_inv_n dnb dn vss vss nmos_lvt l=21n nfin=1 $ minimum, the only load on dn
Ntc_inv_p tcb tc vdd vdd pmos_lvt l=21n nfin=1 $ minimum, the only load on tc
Ntc_inv_n tcb tc vss vss nmos_lvt l=21n nfin=1 $ minimum, the only load on tc
Ntc_buf_p tcs tcb vdd vdd pmos_lvt l=21n nfin=1 $ minimum, two gates of the select
Ntc_buf_n tcs tcb vss vss nmos_lvt l=21n nfin=1 $ minimum, two gates of the select

* inverted up on every edge
Nfirst_pass_n first_master ckb upb vss nmos_lvt l=21n nfin=1 $ one fin settles the master within a prescaler cycle
Nfirst_pass_p first_master ck upb vdd pmos_lvt l=21n nfin=1 $ one fin settles the master within a prescaler cycle
Nfirst_inv_p first_masterb first_master vdd vdd pmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nfirst_inv_n first_masterb first_master vss vss nmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nfirst_hold_p1 first_hold_up first_masterb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nfirst_hold_p2 first_master ckb first_hold_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nfirst_hold_n2 first_master ck first_hold_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nfirst_hold_n1 first_hold_dn first_masterb vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nfirst_slave_n first_slave ck first_masterb vss nmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nfirst_slave_p first_slave ckb first_masterb vdd pmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nfirst_out_p upb1 first_slave vdd vdd pmos_lvt l=21n nfin=1 $ one fin drives the next flop's pass gate
Nfirst_out_n upb1 first_slave vss vss nmos_lvt l=21n nfin=1 $ one fin drives the next flop's pass gate
Nfirst_keep_p1 first_keep_up upb1 vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nfirst_keep_p2 first_slave ck first_keep_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nfirst_keep_n2 first_slave ckb first_keep_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nfirst_keep_n1 first_keep_dn upb1 vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave

* one edge later
Nsecond_pass_n second_master ckb upb1 vss nmos_lvt l=21n nfin=1 $ one fin settles the master within a prescaler cycle
Nsecond_pass_p second_master ck upb1 vdd pmos_lvt l=21n nfin=1 $ one fin settles the master within a prescaler cycle
Nsecond_inv_p second_masterb second_master vdd vdd pmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nsecond_inv_n second_masterb second_master vss vss nmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nsecond_hold_p1 second_hold_up second_masterb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nsecond_hold_p2 second_master ckb second_hold_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nsecond_hold_n2 second_master ck second_hold_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nsecond_hold_n1 second_hold_dn second_masterb vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nsecond_slave_n second_slave ck second_masterb vss nmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nsecond_slave_p second_slave ckb second_masterb vdd pmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nsecond_out_p upb2 second_slave vdd vdd pmos_lvt l=21n nfin=1 $ one fin drives one nand input
Nsecond_out_n upb2 second_slave vss vss nmos_lvt l=21n nfin=1 $ one fin drives one nand input
Nsecond_keep_p1 second_keep_up upb2 vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nsecond_keep_p2 second_slave ck second_keep_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nsecond_keep_n2 second_slave ckb second_keep_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nsecond_keep_n1 second_keep_dn upb2 vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave

* up two edges back, or dn now while the reference has not raised up
* The late side reads up's rise and not dn's fall, so the reference is seen about a reset pulse sooner and the
* late side of the window is that much wider.
Nfresh_pa fresh upb2 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, sets the flag for an early cycle
Nfresh_pb fresh_up dnb vdd vdd pmos_lvt l=21n nfin=1 $ minimum, dn high and up low set the flag for a late cycle
Nfresh_pc fresh upd fresh_up vdd pmos_lvt l=21n nfin=1 $ minimum, dn high and up low set the flag for a late cycle
Nfresh_na fresh dnb fresh_dn vss nmos_lvt l=21n nfin=1 $ minimum, clears the flag once dn is low
Nfresh_nb fresh upd fresh_dn vss nmos_lvt l=21n nfin=1 $ minimum, clears the flag once up has risen, nearer the output
Nfresh_nc fresh_dn upb2 vss vss nmos_lvt l=21n nfin=1 $ minimum, the held up settles a cycle before it is used

* select, new flag while tc is high and the held flag otherwise
Nselect_new_n flag_d tcs fresh vss nmos_lvt l=21n nfin=1 $ minimum, passes the new flag
Nselect_new_p flag_d tcb fresh vdd pmos_lvt l=21n nfin=1 $ minimum, passes the new flag
Nselect_hold_n flag_d tcb outside vss nmos_lvt l=21n nfin=1 $ minimum, passes the held flag
Nselect_hold_p flag_d tcs outside vdd pmos_lvt l=21n nfin=1 $ minimum, passes the held flag

* flag, loaded while tc is high
Nflag_pass_n flag_master ckb flag_d vss nmos_lvt l=21n nfin=1 $ one fin settles the master within a prescaler cycle
Nflag_pass_p flag_master ck flag_d vdd pmos_lvt l=21n nfin=1 $ one fin settles the master within a prescaler cycle
Nflag_inv_p flag_masterb flag_master vdd vdd pmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nflag_inv_n flag_masterb flag_master vss vss nmos_lvt l=21n nfin=1 $ drives only the slave pass gate and keeper
Nflag_hold_p1 flag_hold_up flag_masterb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nflag_hold_p2 flag_master ckb flag_hold_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nflag_hold_n2 flag_master ck flag_hold_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nflag_hold_n1 flag_hold_dn flag_masterb vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the master
Nflag_slave_n flag_slave ck flag_masterb vss nmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nflag_slave_p flag_slave ckb flag_masterb vdd pmos_lvt l=21n nfin=1 $ drives one inverter and a keeper
Nflag_out_p outside flag_slave vdd vdd pmos_lvt l=21n nfin=1 $ one fin drives the logic's input pin and the hold side of the select
Nflag_out_n outside flag_slave vss vss nmos_lvt l=21n nfin=1 $ one fin drives the logic's input pin and the hold side of the select
Nflag_keep_p1 flag_keep_up outside vdd vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nflag_keep_p2 flag_slave ck flag_keep_up vdd pmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nflag_keep_n2 flag_slave ckb flag_keep_dn vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave
Nflag_keep_n1 flag_keep_dn outside vss vss nmos_lvt l=21n nfin=1 $ keeper, only holds the slave

* wire load
Cw_ckb ckb vss {0.15f*wire_div}
Cw_ck ck vss {0.15f*wire_div}
Cw_upb upb vss {0.15f*wire_div}
Cw_upd upd vss {0.15f*wire_div}
Cw_dnb dnb vss {0.15f*wire_div}
Cw_tcb tcb vss {0.15f*wire_div}
Cw_tcs tcs vss {0.15f*wire_div}
Cw_first_master first_master vss {0.15f*wire_div}
Cw_first_masterb first_masterb vss {0.15f*wire_div}
Cw_first_hold_up first_hold_up vss {0.15f*wire_div}
Cw_first_hold_dn first_hold_dn vss {0.15f*wire_div}
Cw_first_slave first_slave vss {0.15f*wire_div}
Cw_first_keep_up first_keep_up vss {0.15f*wire_div}
Cw_first_keep_dn first_keep_dn vss {0.15f*wire_div}
Cw_upb1 upb1 vss {0.15f*wire_div}
Cw_second_master second_master vss {0.15f*wire_div}
Cw_second_masterb second_masterb vss {0.15f*wire_div}
Cw_second_hold_up second_hold_up vss {0.15f*wire_div}
Cw_second_hold_dn second_hold_dn vss {0.15f*wire_div}
Cw_second_slave second_slave vss {0.15f*wire_div}
Cw_second_keep_up second_keep_up vss {0.15f*wire_div}
Cw_second_keep_dn second_keep_dn vss {0.15f*wire_div}
Cw_upb2 upb2 vss {0.15f*wire_div}
Cw_flag_master flag_master vss {0.15f*wire_div}
Cw_flag_masterb flag_masterb vss {0.15f*wire_div}
Cw_flag_hold_up flag_hold_up vss {0.15f*wire_div}
Cw_flag_hold_dn flag_hold_dn vss {0.15f*wire_div}
Cw_flag_slave flag_slave vss {0.15f*wire_div}
Cw_flag_keep_up flag_keep_up vss {0.15f*wire_div}
Cw_flag_keep_dn flag_keep_dn vss {0.15f*wire_div}
Cw_fresh fresh vss {0.15f*wire_div}
Cw_fresh_up fresh_up vss {0.15f*wire_div}
Cw_fresh_dn fresh_dn vss {0.15f*wire_div}
Cw_flag_d flag_d vss {0.15f*wire_div}
.ends phasewin
