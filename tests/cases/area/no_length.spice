* Area study case: a device card without its length
.subckt no_length IN VSS
XM1 IN IN VSS VSS sg13_lv_nmos w=2u ng=2
.ends no_length
