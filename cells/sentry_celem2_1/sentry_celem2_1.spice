.subckt sentry_celem2_1 Q A B VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 X B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* the keeper is 0.5u long because the pmos stack is weakest against its nmos half at fs, -40 c and 1.08 v, where the stack still drives 1.96 times the keeper current
XMP4 X Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends
