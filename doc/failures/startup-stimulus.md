# Startup stimulus that could not be resolved

The first startup bench keyed the tank between 0.8 and 1.0 of a 1 V carrier every 0.5 us from before en. Until ready, the hold switch makes ref follow env, so at release ref sat on whichever level env had then, about 12 mV from the mean of the two levels. After release ref moves with the 15 us average, and the comparator saw one of the two steps with only a few mV of overdrive and missed it within 0.45 us.

In operation the carrier idles until the frame starts, so ref is released on the idle level. The bench now idles the carrier, dips it by 20% for 0.5 us, idles again and raises it by 20%, over and over. Every excursion then crosses ref by most of a 50 mV step in either polarity, and enable_us is taken at the first excursion that moves the output, from which on every excursion is followed. Because the excursions come every 1 us, the figure can lie up to about 1 us after the comparator first resolves.
