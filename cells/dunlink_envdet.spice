.subckt dunlink_envdet tank_p tank_n env ref ibias ibboost ready enh enhb refhold vddh vss

* GATE BIAS
* During the pre-charge four units take 4 uA from the bias block, so that the gate bias charges the
* divider caps in about 0.3 us. Afterwards three of them are cut off together with their mirror
* copies (ibboost), and one unit at 1 uA holds the same gate bias voltage. The hold sink is one
* unit and the boost sinks three more.
xmbias1 ibias ibias vss vss sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 0.67 uA/um, VGS 0.96 V, tt
xmbias2 biasdiode ibias vss vss sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmbias3 biasdiode ibias vss vss sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmbias4 biasdiode ibias vss vss sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmbias_on ibias early biasdiode vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 10 mV at 3 uA, inside the diodes' saturation margin
xmboost_in ibboost early ibias vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT DIVIDERS
* The ground caps are a third of the planned 0.15 pF, because a follower gain near 0.7 left the
* 1 V step short of 50 mV. The gates then see 0.83 of each node.
* The coupling caps have their Metal5 plates on the tank nodes, so that the plate's own capacitance
* to the substrate loads the tank and not the divider.
xcin_p gate_p tank_p cap_cmim w=15.3u l=15.3u $ 0.35 pF
xcgnd_p gate_p vss cap_cmim w=5.8u l=5.8u $ 0.05 pF
xrb_p gate_p ibias vss rhigh w=0.5u l=13.6u b=5 $ 250 kohm (85 um in six legs), 0.1 us with the gate caps, under 1% of the step lost at 13.56 MHz
xcin_n gate_n tank_n cap_cmim w=15.3u l=15.3u
xcgnd_n gate_n vss cap_cmim w=5.8u l=5.8u
xrb_n gate_n ibias vss rhigh w=0.5u l=13.6u b=5

* PEAK DETECTOR
* The follower drains sit one diode below VDDH to keep the gate-drain voltage inside the hv
* rating at the negative gate peak of a 3 V tank.
xmsupply supply enhb vddh vddh sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ under 10 mV at the mean 1 uA
xmdrain drain drain supply supply sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.25 uA/um, VSG 0.74 V, tt
xcdrain drain vss cap_cmim w=18u l=18u $ 0.5 pF supplies the peak current
xmfol_p drain gate_p hold vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.25 uA/um mean, gm/ID 21, tt
xmfol_n drain gate_n hold vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xchold1 hold vss cap_cmim w=18.26u l=18.26u $ 1 pF in two units of the 0.5 pF array
xchold2 hold vss cap_cmim w=18.26u l=18.26u
xmsink hold ibias vss vss sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1 uA, one gate bias unit

* PRE-CHARGE BOOST
* Until the pre-charge ends, three more follower pairs and three more sinks at the same current
* density charge hold and ref, so the hold level is the same and the charging tail is four times
* faster. The boost followers are switched in their drains, because a switch at their sources
* would drop tens of mV at the peak current and lower the hold level.
xmboost_p1 boostdrain boostgate_p hold vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copies of the followers
xmboost_n1 boostdrain boostgate_n hold vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost_p2 boostdrain boostgate_p hold vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost_n2 boostdrain boostgate_n hold vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost_p3 boostdrain boostgate_p hold vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboost_n3 boostdrain boostgate_n hold vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The boost gates follow the dividers only until the pre-charge ends and are then tied to hold.
* Left on the dividers, their gate capacitance cost about 5% of the envelope step. Grounded, they
* pulled charge out of hold through their own gate capacitance just as ref began to average it.
xmbgate_p gate_p early boostgate_p vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ smallest junction on the divider
xmbgate_n gate_n early boostgate_n vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbgnd_p boostgate_p earlyb hold vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbgnd_n boostgate_n earlyb hold vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmboost_on boostdrain earlyb drain vddh sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as wide as a follower, for the peak current
xmsink_on hold early boostsink vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ in series with current sinks, so its size hardly matters
xmboostsink1 boostsink ibias vss vss sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmboostsink2 boostsink ibias vss vss sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmboostsink3 boostsink ibias vss vss sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* RIPPLE FILTER
xrfilt hold env vss rppd w=0.5u l=23.83u b=3 $ 50 kohm (97.5 um in four legs), 75 ns
xcfilt1 env vss cap_cmim w=18.26u l=18.26u $ 1.5 pF in three units
xcfilt2 env vss cap_cmim w=18.26u l=18.26u
xcfilt3 env vss cap_cmim w=18.26u l=18.26u

* SLOW REFERENCE
xrslow1 env envhalf vss rppd w=0.5u l=90.55u b=15 $ 1.5 Mohm in two halves of 16 legs (2920 um in all)
xrslow2 refhalf ref vss rppd w=0.5u l=90.55u b=15
xcslow1 ref vss cap_cmim w=18.26u l=18.26u $ 10 pF in twenty units
xcslow2 ref vss cap_cmim w=18.26u l=18.26u
xcslow3 ref vss cap_cmim w=18.26u l=18.26u
xcslow4 ref vss cap_cmim w=18.26u l=18.26u
xcslow5 ref vss cap_cmim w=18.26u l=18.26u
xcslow6 ref vss cap_cmim w=18.26u l=18.26u
xcslow7 ref vss cap_cmim w=18.26u l=18.26u
xcslow8 ref vss cap_cmim w=18.26u l=18.26u
xcslow9 ref vss cap_cmim w=18.26u l=18.26u
xcslow10 ref vss cap_cmim w=18.26u l=18.26u
xcslow11 ref vss cap_cmim w=18.26u l=18.26u
xcslow12 ref vss cap_cmim w=18.26u l=18.26u
xcslow13 ref vss cap_cmim w=18.26u l=18.26u
xcslow14 ref vss cap_cmim w=18.26u l=18.26u
xcslow15 ref vss cap_cmim w=18.26u l=18.26u
xcslow16 ref vss cap_cmim w=18.26u l=18.26u
xcslow17 ref vss cap_cmim w=18.26u l=18.26u
xcslow18 ref vss cap_cmim w=18.26u l=18.26u
xcslow19 ref vss cap_cmim w=18.26u l=18.26u
xcslow20 ref vss cap_cmim w=18.26u l=18.26u

* REFERENCE HOLD
* refhold high opens the switch while the code search tries a code, and ref stays on its caps.
* The switch sits between the resistor's halves because each end of a half carries about 70 fF.
* At either end of the whole resistor 0.14 pF at env would be shared with ref at one edge (1.4% of
* env - ref), while in the middle only 70 fF at the mean of the two is.
* The dummy's gate comes from a second inverter, so that both gates swing between the same rails.
xmrefswitch envhalf switchgate refhalf vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ under 9 kohm with ref up to 1.25 V, 0.6% of the resistor
xmrefdummy refhalf dummygate refhalf vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum width, as about half the switch's charge goes to the env half
xmswitchgate_p switchgate refhold vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum at the rated lengths, leakage only when idle
xmswitchgate_n switchgate refhold vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdummygate_p dummygate switchgate vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdummygate_n dummygate switchgate vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PRE-CHARGE TIMER
* A third of a gate bias unit discharges the timer cap from VDDH once enabled, and the pre-charge
* ends when it passes the first inverter. That is about half the ready delay at every corner,
* because both are a mirrored current into a cap_cmim read by a long inverter at VDDH.
xmtime_pull timer enh vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum at the rated lengths
xmtime_sink timer ibias vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.33 uA, a third of a unit
xctime timer vss cap_cmim w=10.5u l=10.5u $ 0.17 pF
xmearly1_p earlyb timer vddh vddh sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, as in the ready inverter
xmearly1_n earlyb timer vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmearly2_p early earlyb vddh vddh sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmearly2_n early earlyb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* POWER-DOWN PULLS
* The follower supply is opened as well, so that a carrier in power-down draws no current
* through the followers into the hold pull-down.
xmoff_bias ibias enhb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rated length, leakage only
xmoff_drain drain enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff_hold hold enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff_boost boostdrain enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the drain switch cannot pass 0 V

* REFERENCE SWITCHES
* Until the pre-charge ends, ref is shorted to hold and the followers charge it directly. From then
* until ready it averages hold through 50 kohm (about 1 us with the followers' own resistance), so
* ready releases it on the mean of the envelope and not on whatever level the carrier has then.
xmrdy_p readyb ready vddh vddh sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum at the rated lengths
xmrdy_n readyb ready vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmshort_n hold early ref vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ under 20 kohm, 0.2 us with 10 pF
xmshort_p hold earlyb ref vddh sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmaverage_n hold readyb average vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmaverage_p hold ready average vddh sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xraverage average ref vss rppd w=0.5u l=23.83u b=3 $ 50 kohm (97.5 um in four legs)

.ends dunlink_envdet
