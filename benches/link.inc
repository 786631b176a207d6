* 13.56 MHz link: two 4.4 uH coils, Q = 90, series-tuned primary, parallel-tuned secondary
* Needs .param k, a source between node drive and ground, and the dunlink tank pins.

* PRIMARY
rsource drive prim 50
vprim prim p1 0
c1 p1 p2 31.31p
l1 p2 p3 4.4u
r1 p3 0 4.165

* SECONDARY
* Code-0 tank of 32.08 pF less the 0.16 pF that the top with the extracted bank adds across the
* tank at tt (small-signal at 13.56 MHz, code 0)
.param c2 = 31.92p
l2 tank_p s1 4.4u
r2 s1 tank_n 4.165
k12 l1 l2 {k}
c2 tank_p tank_n {c2}
rload_p tank_p 0 1089
rload_n tank_n 0 1089
