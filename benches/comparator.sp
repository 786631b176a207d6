dunlink comparator: hysteresis, trip points and delay through the filter resistors

* The detector's ref at a 1 V tank at tt (0.579 V in model_ber), the smallest carrier, whose
* ripple the hysteresis must clear
.param vmid = 0.58
.param span = 60m
.param tri = 1
.param tstart = 8u
.param tramp = 150u
.param vlow = 0
.param vhigh = 0
.param vlast = 0
.param tstop = {tstart + 2 * tramp + 2u}
.param tmax = 200n

* SUPPLIES
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}

* ENABLE AND BIAS
ven en_s 0 pwl(0 0 1u 0 1.005u {vdd})
ren en_s en 1k
xbias en ibdet ibcomp ready enh enhb loop loop vddl vddh 0 dunlink_bias
* The detector's four gate bias diodes
xdetload1 ibdet ibdet 0 0 sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdetload2 ibdet ibdet 0 0 sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdetload3 ibdet ibdet 0 0 sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdetload4 ibdet ibdet 0 0 sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* INPUTS
* The triangle is used by the first run, and the steps by the second, which moves them past the
* trip points found in the first.
vtri tri_s 0 pwl(0 {vmid - tri * span} {tstart} {vmid - tri * span} {tstart + tramp} {vmid + tri * span} {tstart + 2 * tramp} {vmid - tri * span})
vstep inp_s tri_s pwl(0 {vlow} 10u {vlow} 10.002u {vhigh} 12u {vhigh} 12.002u {vlast})
xrenv inp_s inp 0 rppd w=0.5u l=97.5u b=0
vref inn_s 0 {vmid}
xrslow inn_s inn 0 rppd w=0.5u l=2920u b=0
xcslow inn 0 cap_cmim w=81.6u l=81.6u

* COMPARATOR AND LOAD
xdut inp inn out ibcomp en enhb vddl vddh 0 dunlink_comp
cload out 0 20f

.tran 10n {tstop} 0 {tmax}

.control
save v(inp) v(inn) v(out) v(vddl)
run
let half = v(vddl)[0] / 2
let diff = v(inp) - v(inn)
let trip_rise_v = 1
let trip_fall_v = 1
meas tran trip_rise_v find diff when v(out)=$&half rise=1 td=8u
meas tran trip_fall_v find diff when v(out)=$&half fall=1 td=8u
if abs(trip_rise_v) > 0.5 or abs(trip_fall_v) > 0.5
  echo "hysteresis_mv = 1000"
  echo "trip_excursion_mv = 1000"
  quit 1
end
let hysteresis_mv = 1000 * (trip_rise_v - trip_fall_v)
let trip_excursion_mv = 1000 * max(abs(trip_rise_v), abs(trip_fall_v))
echo "hysteresis_mv = $&hysteresis_mv"
echo "trip_excursion_mv = $&trip_excursion_mv"

* Delay at 20 mV past each trip point
let low_v = trip_fall_v - 30m
let high_v = trip_rise_v + 20m
let last_v = trip_fall_v - 20m
alterparam tri = 0
alterparam vlow = $&low_v
alterparam vhigh = $&high_v
alterparam vlast = $&last_v
alterparam tstop = 14u
alterparam tmax = 2n
reset
run
let half = v(vddl)[0] / 2
let delay_rise_s = 1
let delay_fall_s = 1
meas tran delay_rise_s trig at=10u targ v(out) val=$&half rise=1 td=10u
meas tran delay_fall_s trig at=12u targ v(out) val=$&half fall=1 td=12u
if delay_rise_s > 0.5 or delay_fall_s > 0.5
  echo "delay_ns = 1e6"
  quit 1
end
let delay_ns = 1e9 * max(delay_rise_s, delay_fall_s)
echo "delay_ns = $&delay_ns"
.endc
.end
