* Output mirror, candidate sizes of the compact block: 1:4.5 from REF into
* the pin, cascoded on VCNL
.subckt output_mirror REF IREF VCNL VSS

* LOWER ROW
XMA XA REF VSS VSS sg13_lv_nmos w=5.2u l=2u ng=2
XMB XB REF VSS VSS sg13_lv_nmos w=23.4u l=2u ng=9

* CASCODE ROW
XMCA REF VCNL XA VSS sg13_lv_nmos w=5.2u l=2u ng=2
XMCB IREF VCNL XB VSS sg13_lv_nmos w=23.4u l=2u ng=9
.ends output_mirror
