.subckt dunlink_bank_unit tank_p tank_n g vss
* Bottom plates sit on the drains, where their substrate capacitance is in series with an open
* unit. L = 0.6 um is the shortest switch rated for a 3.3 V gate.
xcap_p tank_p drain_p cap_cmim w=20u l=20u $ 0.60 pF
xcap_n tank_n drain_n cap_cmim w=20u l=20u
xsw_p drain_p g vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Ron 442 ohm at 3.0 V, ss_cold
xsw_n drain_n g vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends dunlink_bank_unit

.subckt dunlink_bank tank_p tank_n g0 g1 g2 g3 vss

* BINARY UNITS
xbit0_0 tank_p tank_n g0 vss dunlink_bank_unit
xbit1_0 tank_p tank_n g1 vss dunlink_bank_unit
xbit1_1 tank_p tank_n g1 vss dunlink_bank_unit
xbit2_0 tank_p tank_n g2 vss dunlink_bank_unit
xbit2_1 tank_p tank_n g2 vss dunlink_bank_unit
xbit2_2 tank_p tank_n g2 vss dunlink_bank_unit
xbit2_3 tank_p tank_n g2 vss dunlink_bank_unit
xbit3_0 tank_p tank_n g3 vss dunlink_bank_unit
xbit3_1 tank_p tank_n g3 vss dunlink_bank_unit
xbit3_2 tank_p tank_n g3 vss dunlink_bank_unit
xbit3_3 tank_p tank_n g3 vss dunlink_bank_unit
xbit3_4 tank_p tank_n g3 vss dunlink_bank_unit
xbit3_5 tank_p tank_n g3 vss dunlink_bank_unit
xbit3_6 tank_p tank_n g3 vss dunlink_bank_unit
xbit3_7 tank_p tank_n g3 vss dunlink_bank_unit
.ends dunlink_bank
