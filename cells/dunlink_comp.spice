.subckt dunlink_comp inp inn out vddh vss
xm1 out inp vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 out inp vddh vddh sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
