dunlink_lsdrv alone: data rising to the bit-3 gate line at half its final level

.param tdata = 2u
.param tedge = 5n
.param tstop = {tdata + 6u}
.csparam tdata = {tdata}

* SUPPLIES
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}

* PINS
ven en 0 {vdd}
vcode code 0 {vdd}
vdata data_s 0 pwl(0 0 {tdata} 0 {tdata + tedge} {vdd})
rdata data_s data 1k

* DRIVER AND BIT-3 LINE
* The line cap that the top places beside the bit-3 driver, and the 16 switches of bit 3 with
* drains and sources grounded, as when the bank is closed.
xdut en data code out rail vddl vddh 0 dunlink_lsdrv
xline out 0 cap_cmim w=6.8u l=6.8u
xs1 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs2 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs3 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs4 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs5 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs6 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs7 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs8 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs9 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs10 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs11 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs12 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs13 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs14 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs15 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xs16 0 out 0 0 sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

.tran 2n {tstop} 0 2n

.control
save v(data) v(out) v(rail) v(vddl)
run

* The gate's final level is the rail, read as the edge arrives. The line itself is still
* climbing on the rhigh tail microseconds later.
let tfrom = tdata - 10n
meas tran rail_v find v(rail) at=$&tfrom
let half_data = v(vddl)[0] / 2
let half_gate = rail_v / 2
let t_data = 0
let t_gate = 0
meas tran t_data when v(data)=$&half_data rise=1
meas tran t_gate when v(out)=$&half_gate rise=1
if (t_data le 0) | (t_gate le t_data)
  echo "lsdrv: the gate line never reached half the rail"
  quit 1
end
let rise_ns = 1e9 * (t_gate - t_data)
echo "rail_v = $&rail_v"
echo "rise_ns = $&rise_ns"
.endc
.end
