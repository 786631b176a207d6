# Enable time read on a 1 us grid

The startup bench keyed the carrier with a 20% dip or rise every 1 us and took the enable time at the first excursion that moved the output, from which on every excursion was followed. An excursion of a given polarity came only every 2 us, so the figure could lie up to 1 us after the comparator first resolved a step. It read 4.81 us at tt in run B of the README while ready rose 2.86 us after en.

The bench now runs 20 times with the keying shifted by 0.1 us, so that across the runs an excursion of either polarity starts every 0.1 us. The enable time is the first excursion start after the last excursion that any run fails to follow, plus the slowest response of the output from there on. Read this way, the first circuit (commit aad1452, scratch run at tt) gives 3.04 us instead of 4.81 us. In 7 of its 20 shifts ready fell just after a dip, ref was released below the idle envelope, and the output rose at the end of each dip instead of at the rises. The bench accepts that as following, because the output still shows both levels of the carrier in time, but it is one of the symptoms that the note on the reference released on the carrier's level deals with.
