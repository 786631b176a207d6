.subckt dunlink_lsdrv en data code out vddl vddh vss units=1

* GATING ON VDDL
* hv devices throughout, because lv leaks about a hundred times more at 85 C.
xnand_p1 sel_n en vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 6.4 uA/um at 1.08 V, ss
xnand_p2 sel_n data vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_p3 sel_n code vddl vddl sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_n1 sel_n en stack1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 23.6 uA/um at 1.08 V, ss
xnand_n2 stack1 data stack2 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_n3 stack2 code vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_p sel sel_n vddl vddl sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv_n sel sel_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LEVEL SHIFTER
* With VDDL absent neither pull-down conducts. The long load_b couples shift_a up with VDDH
* through its gate and load_a pulls harder than load_b, so the latch powers up with shift_b low,
* and the keeper then holds it there. Nothing draws current once VDDL is up.
xpull_a shift_a sel vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 94 uA at 1.08 V, 3x load_a at ss
xpull_b shift_b sel_n vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 47 uA at 1.08 V, ss
xload_a shift_a shift_b vddh vddh sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 66 uA/um at 3.0 V, ss
xload_b shift_b shift_a vddh vddh sg13_hv_pmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 11 uA/um at 3.0 V, ss
xkeep shift_b shift_a vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DRIVER
xinv1_p drive1 shift_b vddh vddh sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ skewed high against a half-risen shift_b
xinv1_n drive1 shift_b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2_p drive2 drive1 vddh vddh sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv2_n drive2 drive1 vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GATE SLEW
* The rhigh and the gate load set a time constant near 130 ns, which gives gate edges of about
* 300 ns, so an opening switch clamps its drain near ground at any carrier phase. A starved
* inverter cannot do this, because a channel long enough for 0.4 uA per unit holds more charge
* than the gates it drives. Lengths are per bit because the resistor's own substrate capacitance
* weighs most on the small bits.
xslew drive2 out vss rhigh w=0.5u l={units == 8 ? 125u : units == 4 ? 225u : units == 2 ? 380u : 530u}
.ends dunlink_lsdrv
