.subckt sentry_pdfsr_1 Q D GATE VDD VSS
* clock buffer
XMP1 CLKB GATE VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN1 CLKB GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP2 CLK CLKB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN2 CLK CLKB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* tg1 and tg2
XMN3 N1 CLK D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP3 N1 CLKB D VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN4 N2 CLK D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP4 N2 CLKB D VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* ce1
XMP5 ce1p N1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP6 N3 N2 ce1p VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN6 N3 N2 ce1n VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMN5 ce1n N1 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
* schmitt inverter
XMP7 stp N3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMP8 N3b N3 stp VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMP9 VSS N3b stp VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN7 stn N3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN8 N3b N3 stn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMN9 VDD N3b stn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* ce2
XMP10 ce2p N2 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP11 N4 N3b ce2p VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN11 N4 N3b ce2n VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMN10 ce2n N2 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
* ce3
XMP12 ce3p N3 VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP13 QI N4 ce3p VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN13 QI N4 ce3n VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMN12 ce3n N3 VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
* tg3
XMN14 N2 CLKB QI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP14 N2 CLK QI VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
* clock-gated inverter
XMP15 cgp CLK VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMP16 N1 N4 cgp VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN16 N1 N4 cgn VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XMN15 cgn CLKB VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
* output
XMP17 QB QI VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN17 QB QI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP18 Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN18 Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
