# Operating point lost on floating power-down nodes

At ss_cold the DC operating point of the detector and comparator failed, because several nodes float in power-down. ngspice then silently starts from a transient operating point, and in an early comparator bench run this left the 10 pF inn node at 0.62 V instead of 1.45 V. Pull-downs on the comparator tail and on the detector's hold and follower-drain nodes fix the operating point, and opening the follower supply in power-down means a carrier then draws no current through the followers.
