* sum stage of the one-stage full adder as flupa/sum_stage.py writes it at level 2 um by 2, Wn/Wp 4/1
.subckt series_sum A A_N B B_N CI CI_N S S_N VDD VSS
* level 1: M = B_N ? A : A_N
XML11 M B_N A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XML12 M B A_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XML13 M_N B_N A_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XML14 M_N B A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
* level 2: QS = CI_N ? M : M_N
XML21 QS CI_N M VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XML22 QS CI M_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XML23 QS_N CI_N M_N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XML24 QS_N CI M VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2
* restoring inverters
XMN1 S_N QS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP1 S_N QS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 S QS_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP2 S QS_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends series_sum
