.subckt sentry_mutex_1 G1 G2 R1 R2 VDD VSS
XMP1 N1 R1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
XMP2 N1 N2 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
XMN1 N1 N2 s1 VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMN2 s1 R1 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMP3 N2 R2 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
XMP4 N2 N1 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
XMN3 N2 N1 s2 VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XMN4 s2 R2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
* each filter pmos takes its source from the other NAND output, so it conducts only once N1 and N2
* are apart by more than a pmos threshold, and stays off while the pair is metastable
XMP5 F1 N1 N2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMN5 F1 N1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMP6 F2 N2 N1 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMN6 F2 N2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMP7 B1 F1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN7 B1 F1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP8 B2 F2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN8 B2 F2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* each grant is the NOR of its inverted filter output and the other grant, so a grant rises only
* once the other has fallen below the NOR threshold, whatever either grant drives
XMP9 y1 B1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP10 G1 G2 y1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN9 G1 B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN10 G1 G2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP11 y2 B2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP12 G2 G1 y2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN11 G2 B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN12 G2 G1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
