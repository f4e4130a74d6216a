* ldo.spice  Stand-in cell: one kit NMOS diode
.subckt ldo out vss
XM1 out out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
