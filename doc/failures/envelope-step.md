# Envelope step short of 50 mV at a 1 V tank

With the planned 0.12 to 0.15 pF of divider capacitance to ground, the 20% step at the comparator was 47.7 mV at a 1 V tank at tt, because the grounded-body follower has a gain near 0.67 through body effect and conduction angle. The ground caps were cut to 0.05 pF, which puts about 0.83 of the node on the follower gate. In a scratch detector deck, run once at each corner while designing and not kept, the step is now 59 to 61 mV at 1 V and about 195 mV at 3 V. The downlink bench reads 57 to 60 mV at 1 V in run B of the README.
