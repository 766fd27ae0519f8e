* ==========================================================================
*  dg_g2b.spice   Gray to binary prefix XOR tree
* ==========================================================================

.subckt dg_g2b G0 G1 G2 G3 G4 G5 G6 G7 B0 B1 B2 B3 B4 B5 B6 B7 ISO VDDP VSS

* Every XOR is a static AOI22 fed with both polarities of its inputs.

* input clamps
* Each G input is a sense latch's SR output, which has no reset. On the VDDP
* ramp the eight latches rose balanced at mid-supply, drove the tree and the
* Q gates through their crowbar region and resolved only near the top of the
* ramp, where the simulator's step collapsed. ISO holds every input low until
* the release, so the latches wake with D low.
XMCL0     G0     ISO    VSS    VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ wins over the latch's series pull-up at EN falling
XMCL1     G1     ISO    VSS    VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ as XMCL0
XMCL2     G2     ISO    VSS    VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ as XMCL0
XMCL3     G3     ISO    VSS    VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ as XMCL0
XMCL4     G4     ISO    VSS    VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ as XMCL0
XMCL5     G5     ISO    VSS    VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ as XMCL0
XMCL6     G6     ISO    VSS    VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ as XMCL0
XMCL7     G7     ISO    VSS    VSS   sg13_lv_nmos  w=1.0u  l=0.13u  $ as XMCL0

* input complements
XMPIG0    G0N    G0     VDDP   VDDP  sg13_lv_pmos  w=0.9u  l=0.13u  $ one or two gates
XMNIG0    G0N    G0     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ as XMPIG0
XMPIG1    G1N    G1     VDDP   VDDP  sg13_lv_pmos  w=0.9u  l=0.13u  $ one or two gates
XMNIG1    G1N    G1     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ as XMPIG1
XMPIG2    G2N    G2     VDDP   VDDP  sg13_lv_pmos  w=0.9u  l=0.13u  $ one or two gates
XMNIG2    G2N    G2     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ as XMPIG2
XMPIG3    G3N    G3     VDDP   VDDP  sg13_lv_pmos  w=0.9u  l=0.13u  $ one or two gates
XMNIG3    G3N    G3     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ as XMPIG3
XMPIG4    G4N    G4     VDDP   VDDP  sg13_lv_pmos  w=0.9u  l=0.13u  $ one or two gates
XMNIG4    G4N    G4     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ as XMPIG4
XMPIG5    G5N    G5     VDDP   VDDP  sg13_lv_pmos  w=0.9u  l=0.13u  $ one or two gates
XMNIG5    G5N    G5     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ as XMPIG5
XMPIG6    G6N    G6     VDDP   VDDP  sg13_lv_pmos  w=0.9u  l=0.13u  $ one or two gates
XMNIG6    G6N    G6     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ as XMPIG6
XMPIG7    G7N    G7     VDDP   VDDP  sg13_lv_pmos  w=0.9u  l=0.13u  $ one or two gates
XMNIG7    G7N    G7     VSS    VSS   sg13_lv_nmos  w=0.6u  l=0.13u  $ as XMPIG7

* B7 buffer
XMP7A     G7B    G7     VDDP   VDDP  sg13_lv_pmos  w=0.6u  l=0.13u  $ keeps the B7 load off G7
XMN7A     G7B    G7     VSS    VSS   sg13_lv_nmos  w=0.4u  l=0.13u  $ as XMP7A
XMP7B     B7     G7B    VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ one gate input and wire
XMN7B     B7     G7B    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XMP7B

* first level
XXB6N1    B6     G7     B6X1   VSS   sg13_lv_nmos  w=2.0u  l=0.13u  $ B6, two gates and an inverter
XXB6N2    B6X1   G6     VSS    VSS   sg13_lv_nmos  w=2.0u  l=0.13u  $ as XXB6N1
XXB6N3    B6     G7N    B6X2   VSS   sg13_lv_nmos  w=2.0u  l=0.13u  $ as XXB6N1
XXB6N4    B6X2   G6N    VSS    VSS   sg13_lv_nmos  w=2.0u  l=0.13u  $ as XXB6N1
XXB6P1    B6Y    G7     VDDP   VDDP  sg13_lv_pmos  w=3.0u  l=0.13u  $ as XXB6N1
XXB6P2    B6Y    G6     VDDP   VDDP  sg13_lv_pmos  w=3.0u  l=0.13u  $ as XXB6N1
XXB6P3    B6     G7N    B6Y    VDDP  sg13_lv_pmos  w=3.0u  l=0.13u  $ as XXB6N1
XXB6P4    B6     G6N    B6Y    VDDP  sg13_lv_pmos  w=3.0u  l=0.13u  $ as XXB6N1
XMPIB6    B6N    B6     VDDP   VDDP  sg13_lv_pmos  w=1.8u  l=0.13u  $ drives the B5 and B4 gates
XMNIB6    B6N    B6     VSS    VSS   sg13_lv_nmos  w=1.2u  l=0.13u  $ as XMPIB6
XXP54N1   P54    G5     P54X1  VSS   sg13_lv_nmos  w=1.2u  l=0.13u  $ drives the large B4 gate
XXP54N2   P54X1  G4     VSS    VSS   sg13_lv_nmos  w=1.2u  l=0.13u  $ as XXP54N1
XXP54N3   P54    G5N    P54X2  VSS   sg13_lv_nmos  w=1.2u  l=0.13u  $ as XXP54N1
XXP54N4   P54X2  G4N    VSS    VSS   sg13_lv_nmos  w=1.2u  l=0.13u  $ as XXP54N1
XXP54P1   P54Y   G5     VDDP   VDDP  sg13_lv_pmos  w=1.8u  l=0.13u  $ as XXP54N1
XXP54P2   P54Y   G4     VDDP   VDDP  sg13_lv_pmos  w=1.8u  l=0.13u  $ as XXP54N1
XXP54P3   P54    G5N    P54Y   VDDP  sg13_lv_pmos  w=1.8u  l=0.13u  $ as XXP54N1
XXP54P4   P54    G4N    P54Y   VDDP  sg13_lv_pmos  w=1.8u  l=0.13u  $ as XXP54N1
XMPIP54   P54N   P54    VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ drives the B4 pair
XMNIP54   P54N   P54    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XMPIP54
XXP32N1   P32    G3     P32X1  VSS   sg13_lv_nmos  w=1.4u  l=0.13u  $ three gates and an inverter
XXP32N2   P32X1  G2     VSS    VSS   sg13_lv_nmos  w=1.4u  l=0.13u  $ as XXP32N1
XXP32N3   P32    G3N    P32X2  VSS   sg13_lv_nmos  w=1.4u  l=0.13u  $ as XXP32N1
XXP32N4   P32X2  G2N    VSS    VSS   sg13_lv_nmos  w=1.4u  l=0.13u  $ as XXP32N1
XXP32P1   P32Y   G3     VDDP   VDDP  sg13_lv_pmos  w=2.1u  l=0.13u  $ as XXP32N1
XXP32P2   P32Y   G2     VDDP   VDDP  sg13_lv_pmos  w=2.1u  l=0.13u  $ as XXP32N1
XXP32P3   P32    G3N    P32Y   VDDP  sg13_lv_pmos  w=2.1u  l=0.13u  $ as XXP32N1
XXP32P4   P32    G2N    P32Y   VDDP  sg13_lv_pmos  w=2.1u  l=0.13u  $ as XXP32N1
XMPIP32   P32N   P32    VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ three gates
XMNIP32   P32N   P32    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XMPIP32
XXP10N1   P10    G1     P10X1  VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ one gate load
XXP10N2   P10X1  G0     VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXP10N1
XXP10N3   P10    G1N    P10X2  VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXP10N1
XXP10N4   P10X2  G0N    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXP10N1
XXP10P1   P10Y   G1     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXP10N1
XXP10P2   P10Y   G0     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXP10N1
XXP10P3   P10    G1N    P10Y   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXP10N1
XXP10P4   P10    G0N    P10Y   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXP10N1
XMPIP10   P10N   P10    VDDP   VDDP  sg13_lv_pmos  w=0.8u  l=0.13u  $ one gate load
XMNIP10   P10N   P10    VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.13u  $ as XMPIP10

* second level
XXB5N1    B5     B6     B5X1   VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ output only
XXB5N2    B5X1   G5     VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB5N1
XXB5N3    B5     B6N    B5X2   VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB5N1
XXB5N4    B5X2   G5N    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB5N1
XXB5P1    B5Y    B6     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB5N1
XXB5P2    B5Y    G5     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB5N1
XXB5P3    B5     B6N    B5Y    VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB5N1
XXB5P4    B5     G5N    B5Y    VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB5N1
XXB4N1    B4     B6     B4X1   VSS   sg13_lv_nmos  w=2.4u  l=0.13u  $ B4, four gates and an inverter
XXB4N2    B4X1   P54    VSS    VSS   sg13_lv_nmos  w=2.4u  l=0.13u  $ as XXB4N1
XXB4N3    B4     B6N    B4X2   VSS   sg13_lv_nmos  w=2.4u  l=0.13u  $ as XXB4N1
XXB4N4    B4X2   P54N   VSS    VSS   sg13_lv_nmos  w=2.4u  l=0.13u  $ as XXB4N1
XXB4P1    B4Y    B6     VDDP   VDDP  sg13_lv_pmos  w=3.6u  l=0.13u  $ as XXB4N1
XXB4P2    B4Y    P54    VDDP   VDDP  sg13_lv_pmos  w=3.6u  l=0.13u  $ as XXB4N1
XXB4P3    B4     B6N    B4Y    VDDP  sg13_lv_pmos  w=3.6u  l=0.13u  $ as XXB4N1
XXB4P4    B4     P54N   B4Y    VDDP  sg13_lv_pmos  w=3.6u  l=0.13u  $ as XXB4N1
XMPIB4    B4N    B4     VDDP   VDDP  sg13_lv_pmos  w=2.4u  l=0.13u  $ four gates
XMNIB4    B4N    B4     VSS    VSS   sg13_lv_nmos  w=1.6u  l=0.13u  $ as XMPIB4
XXQ31N1   Q31    P32    Q31X1  VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ one gate load
XXQ31N2   Q31X1  G1     VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXQ31N1
XXQ31N3   Q31    P32N   Q31X2  VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXQ31N1
XXQ31N4   Q31X2  G1N    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXQ31N1
XXQ31P1   Q31Y   P32    VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXQ31N1
XXQ31P2   Q31Y   G1     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXQ31N1
XXQ31P3   Q31    P32N   Q31Y   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXQ31N1
XXQ31P4   Q31    G1N    Q31Y   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXQ31N1
XMPIQ31   Q31N   Q31    VDDP   VDDP  sg13_lv_pmos  w=0.8u  l=0.13u  $ one gate load
XMNIQ31   Q31N   Q31    VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.13u  $ as XMPIQ31
XXQ30N1   Q30    P32    Q30X1  VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ one gate load
XXQ30N2   Q30X1  P10    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXQ30N1
XXQ30N3   Q30    P32N   Q30X2  VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXQ30N1
XXQ30N4   Q30X2  P10N   VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXQ30N1
XXQ30P1   Q30Y   P32    VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXQ30N1
XXQ30P2   Q30Y   P10    VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXQ30N1
XXQ30P3   Q30    P32N   Q30Y   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXQ30N1
XXQ30P4   Q30    P10N   Q30Y   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXQ30N1
XMPIQ30   Q30N   Q30    VDDP   VDDP  sg13_lv_pmos  w=0.8u  l=0.13u  $ one gate load
XMNIQ30   Q30N   Q30    VSS    VSS   sg13_lv_nmos  w=0.5u  l=0.13u  $ as XMPIQ30

* third level
XXB3N1    B3     B4     B3X1   VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ output only
XXB3N2    B3X1   G3     VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB3N1
XXB3N3    B3     B4N    B3X2   VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB3N1
XXB3N4    B3X2   G3N    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB3N1
XXB3P1    B3Y    B4     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB3N1
XXB3P2    B3Y    G3     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB3N1
XXB3P3    B3     B4N    B3Y    VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB3N1
XXB3P4    B3     G3N    B3Y    VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB3N1
XXB2N1    B2     B4     B2X1   VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ output only
XXB2N2    B2X1   P32    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB2N1
XXB2N3    B2     B4N    B2X2   VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB2N1
XXB2N4    B2X2   P32N   VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB2N1
XXB2P1    B2Y    B4     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB2N1
XXB2P2    B2Y    P32    VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB2N1
XXB2P3    B2     B4N    B2Y    VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB2N1
XXB2P4    B2     P32N   B2Y    VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB2N1
XXB1N1    B1     B4     B1X1   VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ output only
XXB1N2    B1X1   Q31    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB1N1
XXB1N3    B1     B4N    B1X2   VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB1N1
XXB1N4    B1X2   Q31N   VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB1N1
XXB1P1    B1Y    B4     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB1N1
XXB1P2    B1Y    Q31    VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB1N1
XXB1P3    B1     B4N    B1Y    VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB1N1
XXB1P4    B1     Q31N   B1Y    VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB1N1
XXB0N1    B0     B4     B0X1   VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ output only
XXB0N2    B0X1   Q30    VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB0N1
XXB0N3    B0     B4N    B0X2   VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB0N1
XXB0N4    B0X2   Q30N   VSS    VSS   sg13_lv_nmos  w=0.8u  l=0.13u  $ as XXB0N1
XXB0P1    B0Y    B4     VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB0N1
XXB0P2    B0Y    Q30    VDDP   VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB0N1
XXB0P3    B0     B4N    B0Y    VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB0N1
XXB0P4    B0     Q30N   B0Y    VDDP  sg13_lv_pmos  w=1.2u  l=0.13u  $ as XXB0N1

.ends dg_g2b
