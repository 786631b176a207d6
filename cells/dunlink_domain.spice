.subckt dunlink_domain en vddl_sw reset_b hold bit_clock_sw code_used_sw0 code_used_sw1 code_used_sw2 code_used_sw3 hold_h bit_clock code_used0 code_used1 code_used2 code_used3 vddl vddh vss

* ENABLE DRIVE
xen_p en_b en vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen_n en_b en vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SWITCHED RAIL
* The header's gate falls through a long NMOS, which takes the inrush from VDDL at ff_hot from
* 380 to 300 uA (90 uA at ss_cold). The gate rises fast. Off at VGS = 0, the whole cell draws
* 0.53 nA from VDDL and 0.04 nA from VDDH at ff_hot, so the gate needs no level above VDDL.
xsoft_p header_gate en vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsoft_n header_gate en vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 0.5 uA into the header's gate
xheader vddl_sw header_gate vddl vddl sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 6 uA/um at 1.08 V, ss: 0.8 of VDDL 0.24 us after en at ss_cold
xempty vddl_sw en_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties 10 pF within 0.5 us, so a 2 us en-low clears every flip-flop
xdecap1 vddl_sw vss cap_cmim w=25.8u l=25.8u $ 1 pF a unit
xdecap2 vddl_sw vss cap_cmim w=25.8u l=25.8u
xdecap3 vddl_sw vss cap_cmim w=25.8u l=25.8u
xdecap4 vddl_sw vss cap_cmim w=25.8u l=25.8u
xdecap5 vddl_sw vss cap_cmim w=25.8u l=25.8u
xdecap6 vddl_sw vss cap_cmim w=25.8u l=25.8u
xdecap7 vddl_sw vss cap_cmim w=25.8u l=25.8u
xdecap8 vddl_sw vss cap_cmim w=25.8u l=25.8u
xdecap9 vddl_sw vss cap_cmim w=25.8u l=25.8u
xdecap10 vddl_sw vss cap_cmim w=25.8u l=25.8u

* POWER-GOOD RESET
* rail_low is high while vddl_sw sits more than about an lv threshold below VDDL, and reset_b
* rises with the rail at 0.77 to 0.90 of VDDL over the corners. The load is off while en is low,
* so the detector draws nothing then or once the rail is up. The sense device is lv for its low
* threshold and kept small, because in power-down its gate sits at 0 V under VDDL and a thin
* oxide of 8 um2 leaked 3.4 nA at ff_hot. xsnap closes a loop through the NOR and both
* inverters, so reset_b rises in a few ns and then holds through the rail's ripple.
xsense rail_low vddl_sw vddl vddl sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 um2 of gate, 0.2 nA at ff_hot
xsense_load rail_low en vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 0.4 uA, on only while the rail charges
xsnap rail_low reset_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgood_p1 good_mid en_b vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgood_p2 good rail_low good_mid vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgood_n1 good en_b vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgood_n2 good rail_low vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgood_inv_p good_b good vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgood_inv_n good_b good vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_p reset_b good_b vddl vddl sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the logic's reset input and six isolation gates
xreset_n reset_b good_b vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ISOLATION
* Each output of the logic reaches its pin through a NAND with reset_b, so the pins stay low
* while en is low and while the rail charges. An unpowered logic output floats near ground, and
* the open reset_b device below it keeps that from drawing current.
xiso_bit_clock_p1 bit_clock_n bit_clock_sw vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_bit_clock_p2 bit_clock_n reset_b vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_bit_clock_n1 bit_clock_n bit_clock_sw bit_clock_stack vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_bit_clock_n2 bit_clock_stack reset_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_bit_clock_inv_p bit_clock bit_clock_n vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiso_bit_clock_inv_n bit_clock bit_clock_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xiso_code0_p1 code0_n code_used_sw0 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code0_p2 code0_n reset_b vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code0_n1 code0_n code_used_sw0 code0_stack vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code0_n2 code0_stack reset_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code0_inv_p code_used0 code0_n vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiso_code0_inv_n code_used0 code0_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xiso_code1_p1 code1_n code_used_sw1 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code1_p2 code1_n reset_b vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code1_n1 code1_n code_used_sw1 code1_stack vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code1_n2 code1_stack reset_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code1_inv_p code_used1 code1_n vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiso_code1_inv_n code_used1 code1_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xiso_code2_p1 code2_n code_used_sw2 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code2_p2 code2_n reset_b vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code2_n1 code2_n code_used_sw2 code2_stack vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code2_n2 code2_stack reset_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code2_inv_p code_used2 code2_n vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiso_code2_inv_n code_used2 code2_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xiso_code3_p1 code3_n code_used_sw3 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code3_p2 code3_n reset_b vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code3_n1 code3_n code_used_sw3 code3_stack vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code3_n2 code3_stack reset_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiso_code3_inv_p code_used3 code3_n vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiso_code3_inv_n code_used3 code3_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD SHIFTER
* The cross-coupled shifter, keepers and caps are those of the reference's enable shifter, so
* with VDDL absent the latch powers up with hold_h low and the ref switch closed.
xhold_nand_p1 hold_n hold vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_nand_p2 hold_n reset_b vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_nand_n1 hold_n hold hold_stack vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_nand_n2 hold_stack reset_b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_inv_p hold_on hold_n vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_inv_n hold_on hold_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls_na lsx hold_on vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 15 uA/um at 1.08 V, ss
xls_nb lsy hold_n vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xls_pa lsx lsy vddh vddh sg13_hv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 13 uA/um at 3.0 V, ss
xls_pb lsy lsx vddh vddh sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls_kx lsx lsy vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls_ky lsy lsx vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xls_cx vddh lsx cap_cmim w=5u l=5u
xls_cy lsy vss cap_cmim w=5u l=5u
xbuf1_p hold_hb lsy vddh vddh sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf1_n hold_hb lsy vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf2_p hold_h hold_hb vddh vddh sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2_n hold_h hold_hb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends dunlink_domain

