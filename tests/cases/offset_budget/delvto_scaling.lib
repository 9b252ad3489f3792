* HV MOS instance whose delvto ignores the multiplier m
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1 mm_ok=1
Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp w=w l=l nf=ng mult=m
+ delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends sg13_hv_nmos
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1 mm_ok=1
Nsg13_hv_pmos d g s b sg13g2_hv_pmos_psp w=w l=l nf=ng mult=m
+ delvto='agauss(0, sg13g2_hv_pmos_delvto_mm/sqrt(l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends sg13_hv_pmos
