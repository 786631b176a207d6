.subckt dunlink_comp inp inn out ibias en enhb vddl vddh vss

* BIAS
xmbias ibias ibias vddh vddh sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.6 uA/um, VSG 0.94 V, tt
xcbias ibias vddh cap_cmim w=18u l=18u $ 0.49 pF holds ibias when a decision kicks the gates
xmtail_a tail ibias vddh vddh sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two unit copies, 2.4 uA
xmtail_b tail ibias vddh vddh sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload dn ibias vddh vddh sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 1.2 uA into the second stage

* HYSTERESIS CURRENT
* The decision steers a fixed current into one side of the first stage, so the trip points sit
* at plus and minus I/gm about the offset. Mismatch of the pair and loads moves both together.
xmhyst hyst ibias vddh vddh sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1/16 of the unit, 75 nA, about 9 mV of hysteresis with the pair's gm
xmsteer_p side_p decide hyst vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ into the diode side while the output is low
xmsteer_n side_n dn hyst vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ into the output side while it is high

* INPUT PAIR
xmin_p side_p inp tail tail sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 0.075 uA/um, gm/ID 15, sigma(VT) 0.8 mV
xmin_n side_n inn tail tail sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* MIRROR LOAD
* Two 2/4 um fingers a device, as drawn in the common-centroid row. The resistor sets the first
* stage's gain, so side_n swings little and settles fast. It carries no current at a trip point.
xmdio_1 side_p side_p vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.3 uA/um, VGS near 0.74 V at tt, 16 um2 a device for about 2 mV of offset at the input
xmdio_2 side_p side_p vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmmir_1 side_n side_p vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmmir_2 side_n side_p vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrgain side_n side_p vss rhigh w=0.5u l=13.6u b=15 $ about 650 kohm (218 um in 16 legs), a gain near 10 and a pole near 20 ns

* SECOND STAGE
xmstage_1 dn side_n vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the diode's W/L at the same current, so balanced at zero input
xmstage_2 dn side_n vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdec_p decide dn vddh vddh sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdec_n decide dn vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN PULLS
xmenh_p enh enhb vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum at the rated lengths
xmenh_n enh enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff_bias ibias enh vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff_tail tail enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff_dn dn enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VDDL OUTPUT
* decide swings to VDDH, so every gate here has the rated hv lengths.
xmnand_pa outb decide vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hv for low leakage at 85 C
xmnand_pb outb en vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnand_na outb decide mid vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnand_nb mid en vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmout_p out outb vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for 1.08 V
xmout_n out outb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dunlink_comp
