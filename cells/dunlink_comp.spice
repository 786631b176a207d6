.subckt dunlink_comp inp inn out ibias en enhb vddl vddh vss

* BIAS
xmbias ibias ibias vddh vddh sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.6 uA/um, VSG 0.94 V, tt
xcbias ibias vddh cap_cmim w=18u l=18u $ 0.49 pF holds ibias when the decision kicks the tail gates
xmtail_a tail ibias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ six copies at twice the bias, 14.4 uA, for the latency with the drawn wiring
xmtail_b tail ibias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail_c tail ibias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail_d tail ibias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail_e tail ibias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail_f tail ibias vddh vddh sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT PAIR
xmin_p side_p inp tail tail sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 0.15 uA/um, sigma(VT) 0.8 mV
xmin_n side_n inn tail tail sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* HYSTERETIC LOAD
* Each load is two parallel fingers, as drawn in the common-centroid row.
xmdio_p1 side_p side_p vss vss sg13_hv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2/6 um a load, for half the hysteresis spread of 1/4 um
xmdio_p2 side_p side_p vss vss sg13_hv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdio_n1 side_n side_n vss vss sg13_hv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdio_n2 side_n side_n vss vss sg13_hv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcross_p1 side_p side_n vss vss sg13_hv_nmos w=1.03u l=6u ng=1 as=0.350p ad=0.350p ps=2.74u pd=2.74u $ 1.03 times the diode, for a trip point early on the envelope step
xmcross_p2 side_p side_n vss vss sg13_hv_nmos w=1.03u l=6u ng=1 as=0.350p ad=0.350p ps=2.74u pd=2.74u
xmcross_n1 side_n side_p vss vss sg13_hv_nmos w=1.03u l=6u ng=1 as=0.350p ad=0.350p ps=2.74u pd=2.74u
xmcross_n2 side_n side_p vss vss sg13_hv_nmos w=1.03u l=6u ng=1 as=0.350p ad=0.350p ps=2.74u pd=2.74u

* SECOND STAGE
xmpull_n decide side_p vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/3 um, the diode current
xmturn_n turn side_n vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmturn_p turn turn vddh vddh sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, its offset is past the latch
xmpull_p decide turn vddh vddh sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice turn_p for a faster rising decide

* POWER-DOWN PULLS
xmenh_p enh enhb vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum at the rated lengths
xmenh_n enh enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff_bias ibias enh vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff_turn turn enh vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff_tail tail enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff_decide decide enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VDDL OUTPUT
* decide swings to VDDH, so every gate here has the rated hv lengths.
xmnand_pa outb decide vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hv for low leakage at 85 C
xmnand_pb outb en vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnand_na outb decide mid vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnand_nb mid en vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmout_p out outb vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for 1.08 V
xmout_n out outb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dunlink_comp
