* rppd with the mismatch switch off, as in the nominal library
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1
+weff=w+0.006e-6
NR1 1 bn 2 dt res_rppd L=l W=weff
+sw_mman=0
.model res_rppd r3_cmc
+xw=0.006
+smm_rsh=1.5
+smm_w=0.01
+smm_l=0.01
.ends rppd
