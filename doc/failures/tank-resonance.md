# Tank resonance quoted 0.27 pF low

The plan places the code-0 tank 2 pF above the capacitance that resonates L2 with the 2178 ohm load, and quotes that capacitance as 30.08 pF. Solving Im(jwL2 + 1/(jwC + 1/R)) = 0 exactly gives 30.35 pF (`python3 tools/link.py`). The 30.08 pF figure comes from a root search whose absolute tolerance (2 pF) was coarser than the answer needed.

We keep the plan's code-0 tank of 32.08 pF, because the plan's efficiency and step figures (87.3%, +7.4% at code 8, k = 0.17) were computed for it and `tools/link.py` reproduces them there. The tank then sits 1.73 pF above resonance instead of 2 pF. The code-1 step stays positive (+0.35%), so the depth is still monotonic in code.
