* a dual-rail buffer: the first inverters take the inputs and the second their restored outputs
.subckt series_buffer A A_N Y Y_N VDD VSS
XMN1 Z A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP1 Z A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN2 Z_N A_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP2 Z_N A_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN3 Y Z_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP3 Y Z_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN4 Y_N Z VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP4 Y_N Z VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends series_buffer
