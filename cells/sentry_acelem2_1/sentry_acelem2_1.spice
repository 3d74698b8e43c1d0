.subckt sentry_acelem2_1 Q A B VDD VSS
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 X B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 Q X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 Q X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* the keeper and the pmos stack are those of sentry_celem2_1, sized at fs, -40 c and 1.08 v, and the single nmos pull-down beats the pmos keeper by more than that cell's two-high stack does
XMP4 X Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN4 X Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends
