# Comparator sweep lost through the filter resistor

The first static comparator bench swept env through the detector's 50 kohm rppd and held ref through its 1.5 Mohm rppd and 10 pF. In the comparator bench at tt with 30 mismatch samples (`signoff sim signoff/dunlink.toml comparator --corner tt` at commit 3c1c6c1), samples 7, 10 and 22 found no falling trip. In sample 7 the downward sweep jumped, at the point where the decision flipped, to a solution with inn at -1.3e13 V and the output held high, while the rppd model warned that its voltage was out of range. The same kind of jump read as 0.2 uA into inn at one point of a sweep at tt.

At DC the filter resistors carry only the input current, which the sense sources at the pins read either way. The sweeps now short each filter resistor with a 1 ohm bypass, and the transient that measures the delay opens it (1e15 ohm). With that, all 30 samples gave both trip points.
