* ==========================================================================
*  dg_rdec.spice   static 4-to-16 read wordline decoder
* ==========================================================================

.subckt dg_rdec A0 A1 A2 A3 RWLEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDP VSS

* address complements
XMPI0     A0B    A0     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u         $ fanout of two predecode gates
XMNI0     A0B    A0     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ as XMPI0
XMPI1     A1B    A1     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u         $ fanout of two predecode gates
XMNI1     A1B    A1     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ as XMPI1
XMPI2     A2B    A2     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u         $ fanout of two predecode gates
XMNI2     A2B    A2     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ as XMPI2
XMPI3     A3B    A3     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u         $ fanout of two predecode gates
XMNI3     A3B    A3     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ as XMPI3

* low predecode, gated by RWLEN
* RWLEN drives the top device of the stack because it arrives last, and
* the nodes below are already discharged by the settled address.
XMPL0E    PL0    RWLEN  VDDP   VDDP  sg13_lv_pmos  w=1.0u  l=0.13u         $ ends the read, four NOR gates of load
XMPL0A    PL0    A0B    VDDP   VDDP  sg13_lv_pmos  w=0.6u  l=0.13u         $ static, after RWLEN is low
XMPL0B    PL0    A1B    VDDP   VDDP  sg13_lv_pmos  w=0.6u  l=0.13u         $ as XMPL0A
XMNL0E    PL0    RWLEN  L0X    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ three in series drive four NOR gates
XMNL0A    L0X    A0B    L0Y    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ as XMNL0E
XMNL0B    L0Y    A1B    VSS    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ as XMNL0E
XMPL1E    PL1    RWLEN  VDDP   VDDP  sg13_lv_pmos  w=1.0u  l=0.13u         $ ends the read, four NOR gates of load
XMPL1A    PL1    A0     VDDP   VDDP  sg13_lv_pmos  w=0.6u  l=0.13u         $ static, after RWLEN is low
XMPL1B    PL1    A1B    VDDP   VDDP  sg13_lv_pmos  w=0.6u  l=0.13u         $ as XMPL1A
XMNL1E    PL1    RWLEN  L1X    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ three in series drive four NOR gates
XMNL1A    L1X    A0     L1Y    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ as XMNL1E
XMNL1B    L1Y    A1B    VSS    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ as XMNL1E
XMPL2E    PL2    RWLEN  VDDP   VDDP  sg13_lv_pmos  w=1.0u  l=0.13u         $ ends the read, four NOR gates of load
XMPL2A    PL2    A0B    VDDP   VDDP  sg13_lv_pmos  w=0.6u  l=0.13u         $ static, after RWLEN is low
XMPL2B    PL2    A1     VDDP   VDDP  sg13_lv_pmos  w=0.6u  l=0.13u         $ as XMPL2A
XMNL2E    PL2    RWLEN  L2X    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ three in series drive four NOR gates
XMNL2A    L2X    A0B    L2Y    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ as XMNL2E
XMNL2B    L2Y    A1     VSS    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ as XMNL2E
XMPL3E    PL3    RWLEN  VDDP   VDDP  sg13_lv_pmos  w=1.0u  l=0.13u         $ ends the read, four NOR gates of load
XMPL3A    PL3    A0     VDDP   VDDP  sg13_lv_pmos  w=0.6u  l=0.13u         $ static, after RWLEN is low
XMPL3B    PL3    A1     VDDP   VDDP  sg13_lv_pmos  w=0.6u  l=0.13u         $ as XMPL3A
XMNL3E    PL3    RWLEN  L3X    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ three in series drive four NOR gates
XMNL3A    L3X    A0     L3Y    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ as XMNL3E
XMNL3B    L3Y    A1     VSS    VSS   sg13_lv_nmos  w=3.0u  l=0.13u  ng=2   $ as XMNL3E

* high predecode
XMPH0A    PH0    A2B    VDDP   VDDP  sg13_lv_pmos  w=0.8u  l=0.13u         $ settles before RWLEN rises
XMPH0B    PH0    A3B    VDDP   VDDP  sg13_lv_pmos  w=0.8u  l=0.13u         $ as XMPH0A
XMNH0A    PH0    A2B    H0X    VSS   sg13_lv_nmos  w=0.8u  l=0.13u         $ as XMPH0A
XMNH0B    H0X    A3B    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u         $ as XMPH0A
XMPH1A    PH1    A2     VDDP   VDDP  sg13_lv_pmos  w=0.8u  l=0.13u         $ settles before RWLEN rises
XMPH1B    PH1    A3B    VDDP   VDDP  sg13_lv_pmos  w=0.8u  l=0.13u         $ as XMPH1A
XMNH1A    PH1    A2     H1X    VSS   sg13_lv_nmos  w=0.8u  l=0.13u         $ as XMPH1A
XMNH1B    H1X    A3B    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u         $ as XMPH1A
XMPH2A    PH2    A2B    VDDP   VDDP  sg13_lv_pmos  w=0.8u  l=0.13u         $ settles before RWLEN rises
XMPH2B    PH2    A3     VDDP   VDDP  sg13_lv_pmos  w=0.8u  l=0.13u         $ as XMPH2A
XMNH2A    PH2    A2B    H2X    VSS   sg13_lv_nmos  w=0.8u  l=0.13u         $ as XMPH2A
XMNH2B    H2X    A3     VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u         $ as XMPH2A
XMPH3A    PH3    A2     VDDP   VDDP  sg13_lv_pmos  w=0.8u  l=0.13u         $ settles before RWLEN rises
XMPH3B    PH3    A3     VDDP   VDDP  sg13_lv_pmos  w=0.8u  l=0.13u         $ as XMPH3A
XMNH3A    PH3    A2     H3X    VSS   sg13_lv_nmos  w=0.8u  l=0.13u         $ as XMPH3A
XMNH3B    H3X    A3     VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u         $ as XMPH3A

* wordline drivers, RWL(4j+i) = NOT (PLi OR PHj)
* The PL device sits next to RWL, so the PH device has already charged
* the middle node when the read starts.
XMPW0H    W0X    PH0    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW0L    RWL0   PL0    W0X    VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW0H
XMNW0L    RWL0   PL0    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW0H    RWL0   PH0    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW1H    W1X    PH0    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW1L    RWL1   PL1    W1X    VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW1H
XMNW1L    RWL1   PL1    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW1H    RWL1   PH0    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW2H    W2X    PH0    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW2L    RWL2   PL2    W2X    VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW2H
XMNW2L    RWL2   PL2    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW2H    RWL2   PH0    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW3H    W3X    PH0    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW3L    RWL3   PL3    W3X    VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW3H
XMNW3L    RWL3   PL3    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW3H    RWL3   PH0    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW4H    W4X    PH1    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW4L    RWL4   PL0    W4X    VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW4H
XMNW4L    RWL4   PL0    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW4H    RWL4   PH1    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW5H    W5X    PH1    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW5L    RWL5   PL1    W5X    VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW5H
XMNW5L    RWL5   PL1    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW5H    RWL5   PH1    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW6H    W6X    PH1    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW6L    RWL6   PL2    W6X    VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW6H
XMNW6L    RWL6   PL2    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW6H    RWL6   PH1    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW7H    W7X    PH1    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW7L    RWL7   PL3    W7X    VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW7H
XMNW7L    RWL7   PL3    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW7H    RWL7   PH1    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW8H    W8X    PH2    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW8L    RWL8   PL0    W8X    VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW8H
XMNW8L    RWL8   PL0    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW8H    RWL8   PH2    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW9H    W9X    PH2    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW9L    RWL9   PL1    W9X    VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW9H
XMNW9L    RWL9   PL1    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW9H    RWL9   PH2    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW10H   W10X   PH2    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW10L   RWL10  PL2    W10X   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW10H
XMNW10L   RWL10  PL2    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW10H   RWL10  PH2    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW11H   W11X   PH2    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW11L   RWL11  PL3    W11X   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW11H
XMNW11L   RWL11  PL3    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW11H   RWL11  PH2    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW12H   W12X   PH3    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW12L   RWL12  PL0    W12X   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW12H
XMNW12L   RWL12  PL0    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW12H   RWL12  PH3    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW13H   W13X   PH3    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW13L   RWL13  PL1    W13X   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW13H
XMNW13L   RWL13  PL1    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW13H   RWL13  PH3    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW14H   W14X   PH3    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW14L   RWL14  PL2    W14X   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW14H
XMNW14L   RWL14  PL2    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW14H   RWL14  PH3    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low
XMPW15H   W15X   PH3    VDDP   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ eight cells and 6 fF within budget at ss
XMPW15L   RWL15  PL3    W15X   VDDP  sg13_lv_pmos  w=2.0u  l=0.13u         $ as XMPW15H
XMNW15L   RWL15  PL3    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ ends the read
XMNW15H   RWL15  PH3    VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u         $ holds unselected rows low

.ends dg_rdec
