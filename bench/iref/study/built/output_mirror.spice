* Output mirror: 1:4 from REF into the pin, cascoded on VCNL
.subckt output_mirror REF IREF VCNL VSS

* LOWER ROW
XMA XA REF VSS VSS sg13_lv_nmos w=10.4u l=4u ng=2
XMB XB REF VSS VSS sg13_lv_nmos w=41.6u l=4u ng=8

* CASCODE ROW
XMCA REF VCNL XA VSS sg13_lv_nmos w=10.4u l=4u ng=2
XMCB IREF VCNL XB VSS sg13_lv_nmos w=41.6u l=4u ng=8
.ends output_mirror
