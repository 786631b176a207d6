.subckt dunlink_bank tank_p tank_n g0 g1 g2 g3 vss

* UNITS
* One unit is a 0.6 pF cap_cmim from each tank node to its own grounded switch. The bottom
* plates sit on the drains, where their substrate capacitance is in series with an open unit.
* Drains are named here at the bank level so that the extracted bank keeps the same names.
* The switches have L = 0.6 um, the shortest rated for a 3.3 V gate, and w = 6 um in two fingers
* for 425 ohm with the 2.05 V gate level of the drivers at ss_cold.
* Junctions are those of the drawn switch as extracted: the drain is the middle diffusion that
* both fingers share, and the two sources lie outside them.

* BIT 0
xc0_0_p tank_p d0_0_p cap_cmim w=20u l=20u
xc0_0_n tank_n d0_0_n cap_cmim w=20u l=20u
xs0_0_p d0_0_p g0 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs0_0_n d0_0_n g0 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* BIT 1
xc1_0_p tank_p d1_0_p cap_cmim w=20u l=20u
xc1_0_n tank_n d1_0_n cap_cmim w=20u l=20u
xs1_0_p d1_0_p g1 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs1_0_n d1_0_n g1 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xc1_1_p tank_p d1_1_p cap_cmim w=20u l=20u
xc1_1_n tank_n d1_1_n cap_cmim w=20u l=20u
xs1_1_p d1_1_p g1 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs1_1_n d1_1_n g1 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* BIT 2
xc2_0_p tank_p d2_0_p cap_cmim w=20u l=20u
xc2_0_n tank_n d2_0_n cap_cmim w=20u l=20u
xs2_0_p d2_0_p g2 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs2_0_n d2_0_n g2 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xc2_1_p tank_p d2_1_p cap_cmim w=20u l=20u
xc2_1_n tank_n d2_1_n cap_cmim w=20u l=20u
xs2_1_p d2_1_p g2 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs2_1_n d2_1_n g2 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xc2_2_p tank_p d2_2_p cap_cmim w=20u l=20u
xc2_2_n tank_n d2_2_n cap_cmim w=20u l=20u
xs2_2_p d2_2_p g2 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs2_2_n d2_2_n g2 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xc2_3_p tank_p d2_3_p cap_cmim w=20u l=20u
xc2_3_n tank_n d2_3_n cap_cmim w=20u l=20u
xs2_3_p d2_3_p g2 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs2_3_n d2_3_n g2 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* BIT 3
xc3_0_p tank_p d3_0_p cap_cmim w=20u l=20u
xc3_0_n tank_n d3_0_n cap_cmim w=20u l=20u
xs3_0_p d3_0_p g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3_0_n d3_0_n g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xc3_1_p tank_p d3_1_p cap_cmim w=20u l=20u
xc3_1_n tank_n d3_1_n cap_cmim w=20u l=20u
xs3_1_p d3_1_p g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3_1_n d3_1_n g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xc3_2_p tank_p d3_2_p cap_cmim w=20u l=20u
xc3_2_n tank_n d3_2_n cap_cmim w=20u l=20u
xs3_2_p d3_2_p g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3_2_n d3_2_n g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xc3_3_p tank_p d3_3_p cap_cmim w=20u l=20u
xc3_3_n tank_n d3_3_n cap_cmim w=20u l=20u
xs3_3_p d3_3_p g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3_3_n d3_3_n g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xc3_4_p tank_p d3_4_p cap_cmim w=20u l=20u
xc3_4_n tank_n d3_4_n cap_cmim w=20u l=20u
xs3_4_p d3_4_p g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3_4_n d3_4_n g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xc3_5_p tank_p d3_5_p cap_cmim w=20u l=20u
xc3_5_n tank_n d3_5_n cap_cmim w=20u l=20u
xs3_5_p d3_5_p g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3_5_n d3_5_n g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xc3_6_p tank_p d3_6_p cap_cmim w=20u l=20u
xc3_6_n tank_n d3_6_n cap_cmim w=20u l=20u
xs3_6_p d3_6_p g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3_6_n d3_6_n g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xc3_7_p tank_p d3_7_p cap_cmim w=20u l=20u
xc3_7_n tank_n d3_7_n cap_cmim w=20u l=20u
xs3_7_p d3_7_p g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3_7_n d3_7_n g3 vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
.ends dunlink_bank
