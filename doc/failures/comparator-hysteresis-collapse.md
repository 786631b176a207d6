# Comparator hysteresis collapse at high load current density

With 1/6 um loads drawn as two 0.5 um fingers and a tail of twelve times the bias current, the comp bench of the drawn block swept the ideal bias current (run comp-x1). The hysteresis was 11.4 mV at 1.0 uA and tt but 0.7 mV at 2 uA, and at ff_hot 7.3 mV at 1.0 uA and 0.3 mV at 2 uA. The bias from dunlink_bias moves with process and temperature, so this left no margin. The loop gain of the cross-coupled loads is lost when the load current density is high. We did not probe the operating point, and the likely cause is that the raised side nodes push the input pair out of saturation, which loads the side nodes with its output conductance.

The loads were widened to two 1 um fingers each (2/6 um), which halves the current density at the same tail. The same sweep over 0.6, 1.2 and 2 uA then read 14.5 to 20.5 mV at the three corners (run comp-x2). The 1 um fingers also avoid the narrow-width shift of the 0.5 um fingers, which read about 2 mV more hysteresis than the single 1 um devices of the schematic.

A tail of 21.6 uA raised the density again by half, and the comparator bench then read only 6.6 mV of hysteresis at ff_hot (run comp-s12). The final tail is 14.4 uA. With the final 1.03 ratio the comparator bench reads 9.1 mV at ff_hot and 13.0 mV at ss_cold (run comp-s14). The sweep should be repeated before the bias current is raised.
