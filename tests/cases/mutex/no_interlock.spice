* sentry_mutex_1 without a grant interlock, copied from cells/sentry_mutex_1/sentry_mutex_1.spice at 64dddba
.subckt sentry_mutex_1 G1 G2 R1 R2 VDD VSS
XMP1 N1 R1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
XMP2 N1 N2 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
XMN1 N1 N2 s1 VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMN2 s1 R1 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMP3 N2 R2 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
XMP4 N2 N1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
XMN3 N2 N1 s2 VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMN4 s2 R2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
* each grant's pmos takes its source from the other NAND output, so it conducts only once N1 and N2
* are apart by more than a pmos threshold, and stays off while the pair is metastable
XMP5 G1 N1 N2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMN5 G1 N1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMP6 G2 N2 N1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMN6 G2 N2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ends
