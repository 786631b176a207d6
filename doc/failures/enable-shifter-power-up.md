# Enable shifter settled by leakage with VDDL absent

With VDDL at 0 V neither input pull-down of the enable shifter conducts, so its PMOS-only latch was set by leakage. During a 1 to 100 us VDDH ramp lsy sat near 1.09 V and the enable buffer drew 14 uA. Started from an operating point both nodes sat high and enh was high, so the bias could start before the PMIC had raised VDDL.

NMOS keepers now make the shifter a full latch. A 2:1 ratio of the PMOS loads, a stronger keeper on lsy and two 37 fF cap_cmim tip it to enh low. The VDDH current with VDDL absent is now in the pA range, and lsy stays under 0.12 V at every corner and ramp rate, in scratch ramp decks of the bias block run while designing.
