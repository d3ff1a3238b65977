* Temperature stage, candidate sizes of the compact block: I_REF = A I_OUT
* - I_T + B I_C, formed at REF, the reference of the output mirror. I_C =
* Vgs(MA) / R_C falls with temperature and carries most of the compensation;
* I_T from M16 on the drop over R_T rises steeply and trims it when hot.
.subckt temperature_stage VDD VSS OUT REF VCNL

* BIAS: VC1 ONE LOW-DENSITY VSG BELOW VDD, VN2 TWO VGS, VCNL ONE LOW-DENSITY VGS
XMB1 VC1 OUT VSS VSS sg13_lv_nmos w=2.6u l=2u ng=1
XMPC VC1 VC1 VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1
XMPN PN PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMPNC VN2 VC1 PN VDD sg13_lv_pmos w=4u l=4u ng=1
XMNC2 VN2 VN2 VN1 VSS sg13_lv_nmos w=2.6u l=2u ng=1
XMNC1 VN1 VN1 VSS VSS sg13_lv_nmos w=2.6u l=2u ng=1
XMPL PL PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMPLC VCNL VC1 PL VDD sg13_lv_pmos w=4u l=4u ng=1
XMNL VCNL VCNL VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* START-UP OF THE BIAS
* PB and VN2 hold each other up, so the bias also rests with no current and
* leaves that state on leakage alone, in about 40 us at ss and -20 C. MSB1,
* 2.4 times the PB diode, pulls DETB up against MSB2, 1/8.7 of VN1's, and
* the injector MSB3 feeds VN2 until DETB rises. An injector that stays on moves VN2 with
* the supply, and the line slope with it.
XMSB1 DETB PB VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=1
XMSB2 DETB VN1 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMSB3 VN2 DETB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XMCB VSS DETB VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* A I_OUT: CASCODED NMOS COPY OF I_OUT INTO THE PMOS DIODE PB, CASCODED PMOS
* COPY INTO REF
XMN1 N1 OUT VSS VSS sg13_lv_nmos w=2.6u l=2u ng=1
XMN1C PB VN2 N1 VSS sg13_lv_nmos w=2.6u l=4u ng=2
XMP0 PB PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMPA PA PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMPAC REF VC1 PA VDD sg13_lv_pmos w=4u l=4u ng=1

* R_T FROM VDD TO T, PULLED BY A CASCODED COPY OF 6 I_OUT
XMNM NM OUT VSS VSS sg13_lv_nmos w=15.6u l=2u ng=6
XMNMC T VCNL NM VSS sg13_lv_nmos w=7.8u l=2u ng=3
XRT1 VDD RT1 VSS rppd w=0.5u l=9.75u
XRT2 RT1 RT2 VSS rppd w=0.5u l=9.75u
XRT3 RT2 RT3 VSS rppd w=0.5u l=9.75u
XRT4 RT3 RT4 VSS rppd w=0.5u l=9.75u
XRT5 RT4 RT5 VSS rppd w=0.5u l=9.75u
XRT6 RT5 RT6 VSS rppd w=0.5u l=9.75u
XRT7 RT6 RT7 VSS rppd w=0.5u l=9.75u
XRT8 RT7 RT8 VSS rppd w=0.5u l=9.75u
XRT9 RT8 RT9 VSS rppd w=0.5u l=9.75u
XRT10 RT9 RT10 VSS rppd w=0.5u l=9.75u
XRT11 RT10 RT11 VSS rppd w=0.5u l=9.75u
XRT12 RT11 RT12 VSS rppd w=0.5u l=9.75u
XRT13 RT12 RT13 VSS rppd w=0.5u l=9.75u
XRT14 RT13 T VSS rppd w=0.5u l=9.75u

* M16 WITH ITS CASCODE INTO THE I_T DIODE, AND THE CASCODED I_T SINK FROM REF
XM16 P16 T VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XM16C ITD VC1 P16 VDD sg13_lv_pmos w=0.3u l=4u ng=1
XMT XT ITD VSS VSS sg13_lv_nmos w=2u l=2u ng=4
XMTC ITD VCNL XT VSS sg13_lv_nmos w=2u l=4u ng=4
XMI XI ITD VSS VSS sg13_lv_nmos w=1.1u l=2u ng=2
XMIC REF VCNL XI VSS sg13_lv_nmos w=1.1u l=4u ng=2

* CORRECTION CURRENT: MB HOLDS VGS OF MA ACROSS R_C, THE PMOS MIRROR FEEDS MA
* WITH I_C, AND A CASCODED COPY OF B I_C GOES INTO REF
XMA Y X VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMB Z Y X VSS sg13_lv_nmos w=8u l=2u ng=2
XRC1 X RC1 VSS rppd w=0.5u l=9.75u
XRC2 RC1 RC2 VSS rppd w=0.5u l=9.75u
XRC3 RC2 RC3 VSS rppd w=0.5u l=9.75u
XRC4 RC3 RC4 VSS rppd w=0.5u l=9.75u
XRC5 RC4 RC5 VSS rppd w=0.5u l=9.75u
XRC6 RC5 RC6 VSS rppd w=0.5u l=9.75u
XRC7 RC6 RC7 VSS rppd w=0.5u l=9.75u
XRC8 RC7 RC8 VSS rppd w=0.5u l=9.75u
XRC9 RC8 RC9 VSS rppd w=0.5u l=9.75u
XRC10 RC9 RC10 VSS rppd w=0.5u l=9.75u
XRC11 RC10 RC11 VSS rppd w=0.5u l=9.75u
XRC12 RC11 RC12 VSS rppd w=0.5u l=9.75u
XRC13 RC12 VSS VSS rppd w=0.5u l=9.75u
XP1 Z Z VDD VDD sg13_lv_pmos w=16u l=2u ng=2
XP2 Y Z VDD VDD sg13_lv_pmos w=16u l=2u ng=2
XP3 P3 Z VDD VDD sg13_lv_pmos w=4.55u l=2u ng=2
XP3C REF VC1 P3 VDD sg13_lv_pmos w=4.55u l=2u ng=2

* START-UP OF THE CORRECTION LOOP: MS1, 0.6 OF P1, PULLS DET UP AGAINST MS2,
* 1/26.7 OF MA, AND THE INJECTOR MS3 FEEDS Y UNTIL DET RISES
XMS1 DET Z VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=1
XMS2 DET X VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMS3 Y DET VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XMC VSS DET VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.ends temperature_stage
