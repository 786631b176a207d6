# Crowbar current in the ready inverter

The first inverter after the ready ramp capacitor passed about 3 uA while the slow ramp crossed its trip point. Its devices were lengthened to L = 10 um. That raised the trip point, and ready at ss_cold moved to 4.8 us, too close to the 5 us enable limit, so the ramp capacitor was cut from 0.66 pF to 0.49 pF. ready now rises 2.2 us (ff_hot) to 3.7 us (ss_cold) after en, as the refstart bench prints it in run B of the README.
