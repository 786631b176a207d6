# Follower gate-drain stress at a 3 V tank

With the follower drains on VDDH, the negative gate peak at a 3 V tank (about -1.25 V below the gate bias) put the follower gate-drain voltage near 3.5 V at ff_hot, over the 3.3 V hv rating. The drains now sit one diode-connected hv PMOS below VDDH, decoupled by 0.5 pF. The largest follower gate-drain voltage is 3.20 V at ff_hot with a 3 V tank, in the same scratch detector deck.
