.subckt dunlink_bias en ibdet ibboost ibcomp ready enh enhb lpo lpi vddl vddh vss

* ENABLE SHIFTER
xinv_en_p enb en vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_en_n enb en vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls_na lsx en vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 15 uA/um at 1.08 V, ss
xls_nb lsy enb vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xls_pa lsx lsy vddh vddh sg13_hv_pmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 13 uA/um at 3.0 V, ss
xls_pb lsy lsx vddh vddh sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* With VDDL absent neither input pull-down conducts, so the latch would settle by mismatch. The NMOS
* keepers make it a full latch, and the stronger lsx load, the stronger lsy keeper and the two
* capacitors tip it to lsy low (enh low). The keepers never oppose an input pull-down that is on.
xls_kx lsx lsy vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls_ky lsy lsx vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xls_cx vddh lsx cap_cmim w=5u l=5u
xls_cy lsy vss cap_cmim w=5u l=5u

* enable buffers
xbuf1_p enhb lsy vddh vddh sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf1_n enhb lsy vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf2_p enh enhb vddh vddh sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf2_n enh enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BETA MULTIPLIER
xm1 lpo lpo vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 uA/um, gm/ID 11, tt
xm2a pbias lpi src vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.125 uA/um, gm/ID 18
xm2b pbias lpi src vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2c pbias lpi src vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2d pbias lpi src vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Drawn as two strips with one bend, the kit's model counts 150 um with the bend.
xrs src vss vss rppd w=0.5u l=74.64u b=1 $ 78 kohm for the 85 mV VGS step
xp1 pbias pbias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.25 uA/um, gm/ID 9.3
xp2 lpo pbias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUT MIRRORS
* One branch copy holds the detector's gate bias, and three more charge it during the
* pre-charge, when the detector switches them onto the same diodes.
xpdet1 ibdet pbias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one branch copy, 1 uA
xpdet2 ibboost pbias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpdet3 ibboost pbias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpdet4 ibboost pbias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The comparator's copy is drawn in two halves on either side of xm1.
xncomp_a ibcomp lpo vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2/2 um in all
xncomp_b ibcomp lpo vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* START-UP
* A quarter copy of the loop current charges kick to VDDH and turns the injection off. kick has
* no other path once enabled, so the start-up then draws nothing. Its cap to vss holds kick low
* while VDDH ramps, because the drawn wiring and junctions to VDDH and enh otherwise lifted it to
* 0.8 of VDDH and a slow ramp left the loop at zero current at ss_cold.
xckick kick vss cap_cmim w=8.2u l=8.2u $ 0.1 pF, about five times kick's own capacitance
xpkick kick pbias vddh vddh sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnkick kick enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsen inject enhb vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsup lpo kick inject vddh sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 15.7 uA/um at 3.3 V

* POWER-DOWN PULLS
xoff_n lpo enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_p pbias enh vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* READY DELAY
xpramp ramp pbias vddh vddh sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ quarter of the branch current
xnramp ramp enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcramp ramp vss cap_cmim w=18u l=18u $ 0.49 pF, 2.8 us to the trip point at tt

* The first inverter uses long devices to limit its crowbar current while ramp passes the trip point.
xrdy1_p rampb ramp vddh vddh sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.3 uA/um at 1.65 V
xrdy1_n rampb ramp vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdy2_p ready rampb vddh vddh sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdy2_n ready rampb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends dunlink_bias
