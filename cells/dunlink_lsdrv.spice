.subckt dunlink_lsdrv en data code out rail vddl vddh vss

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

* DRIVER RAIL
* The shifter and driver run from a rail one threshold below VDDH (about 2.05 V at ss_cold and
* 2.8 V at ff_hot), which is also the switch gates' high level. A closed switch then keeps its
* gate-drain voltage well inside the 3.3 V rating while its drain swings below ground, and the
* switching kicks on the latch and driver nodes stay far from the top of the VDDH range.
xrail vddh vddh rail vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ recharges the rail within ns of a gate edge
xdecap rail vss cap_cmim w=18u l=18u $ 0.5 pF

* LEVEL SHIFTER
* With VDDL absent neither pull-down conducts. The long load_b couples shift_a up with the rail
* through its gate and load_a pulls harder than load_b, so the latch powers up with shift_b low,
* and the keeper then holds it there. Nothing draws current once VDDL is up.
xpull_a shift_a sel vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 94 uA at 1.08 V, 3x load_a at ss
xpull_b shift_b sel_n vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 47 uA at 1.08 V, ss
xload_a shift_a shift_b rail rail sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 26 uA/um at the 2.05 V rail, ss
xload_b shift_b shift_a rail rail sg13_hv_pmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 4 uA/um at the 2.05 V rail, ss
xkeep shift_b shift_a vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* A fast fall of shift_a kicked the floating shift_b 0.5 V below ground through load_b. The caps
* hold both nodes against the kicks and tie each toward its power-up level.
xhold_a rail shift_a cap_cmim w=8u l=8u $ 0.1 pF
xhold_b shift_b vss cap_cmim w=8u l=8u

* DRIVER
xinv1_p drive1 shift_b rail rail sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ skewed high against a half-risen shift_b
xinv1_n drive1 shift_b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2_p drive2 drive1 rail rail sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv2_n drive2 drive1 vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GATE EDGES
* Each opening switch must clamp its drain near ground while the tank amplitude recovers, which
* takes about 0.5 us after a code-15 opening. The two diodes move the gates quickly to within a
* threshold of their final level, and the rhigh then sets a tail of about 1 us through the
* threshold, where the channel still clamps the drain. The level above places a line cap beside
* each driver that brings every gate line to about 0.45 pF, so one resistor length serves every
* bit. rail is a port only so that a bench can read the gates' high level.
xfall out out drive2 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrise drive2 drive2 out vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xslew drive2 out vss rhigh w=0.5u l=22.34u b=39 $ 2.5 Mohm, 40 legs as long as one 920 um strip
.ends dunlink_lsdrv
