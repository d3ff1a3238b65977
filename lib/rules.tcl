# Layout rules of SG13G2 that the generators draw to, in um (MIM.g in um2).
# Each entry names its rule and the section of the SG13G2 Layout Rules
# (Rev. 0.4) that defines it.

namespace eval aitbias {
    variable rule
    array set rule {}

    foreach {name value section} {
        grid     0.005 "3.1 Grid Rules"
        NW.c     0.31  "5.1 NWell"
        NW.e     0.24  "5.1 NWell"
        Act.a    0.15  "5.5 Activ"
        Act.b    0.21  "5.5 Activ"
        Gat.a1   0.13  "5.8 GatPoly"
        Gat.a2   0.13  "5.8 GatPoly"
        Gat.c    0.18  "5.8 GatPoly"
        pSD.c1   0.03  "5.10 pSD"
        pSD.j    0.30  "5.10 pSD"
        EXTB.c   0.31  "5.12 EXTBlock"
        Sal.c    0.20  "5.13 SalBlock"
        Sal.d    0.20  "5.13 SalBlock"
        Cnt.a    0.16  "5.14 Cont"
        Cnt.b    0.18  "5.14 Cont"
        Cnt.c    0.07  "5.14 Cont"
        Cnt.d    0.07  "5.14 Cont"
        Cnt.f    0.11  "5.14 Cont"
        M1.a     0.16  "5.16 Metal1"
        M1.b     0.18  "5.16 Metal1"
        M1.c1    0.05  "5.16 Metal1"
        Mn.a     0.20  "5.17 Metal(n=2-5)"
        Mn.c     0.005 "5.17 Metal(n=2-5)"
        V1.a     0.19  "5.19 Via1"
        V1.b     0.22  "5.19 Via1"
        V1.c1    0.05  "5.19 Via1"
        TV1.a    0.42  "5.21 TopVia1"
        TM1.a    1.64  "5.22 TopMetal1"
        TM1.b    1.64  "5.22 TopMetal1"
        Rppd.a   0.50  "6.3 Rppd"
        Rppd.b   0.18  "6.3 Rppd"
        Rppd.c   0.20  "6.3 Rppd"
        Rppd.d   0.18  "6.3 Rppd"
        Rppd.e   0.50  "6.3 Rppd"
        MIM.a    1.14  "6.11 MIM"
        MIM.b    0.60  "6.11 MIM"
        MIM.c    0.60  "6.11 MIM"
        MIM.d    0.36  "6.11 MIM"
        MIM.e    0.60  "6.11 MIM"
        MIM.g    5625  "6.11 MIM"
    } {
        set rule($name) [list $value $section]
    }

    # Value of a rule in um
    proc rule {name} {
        variable rule
        return [lindex $rule($name) 0]
    }

    # Rule name with its source, for messages
    proc cite {name} {
        variable rule
        return "$name, SG13G2 Layout Rules section [lindex $rule($name) 1]"
    }
}
