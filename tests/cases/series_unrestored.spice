* a pass network with no restoring inverter
.subckt series_unrestored A A_N B B_N Y VDD VSS
XMQ1 Y B A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMQ2 Y B_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends series_unrestored
