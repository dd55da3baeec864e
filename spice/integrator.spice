* Integrators of emmsd: one switched-capacitor cell around one OTA

* The summing node SUMP feeds the OTA's inverting input, so Ci from SUMP to
* OUTP closes negative feedback and OUTP follows VINP.

.subckt int1 VINP VINN VREFP VREFN VCMI OUTP OUTN SUMP SUMN P1 P1B P1E P2E P2P P2PB P2N P2NB
+ IB VCMO VDD VSS
xsc VINP VINN VREFP VREFN VCMI SUMP SUMN OUTP OUTN P1 P1B P1E P2E P2P P2PB P2N P2NB VDD VSS
+ int1_sc
xota SUMN SUMP OUTP OUTN VCMO IB VDD VSS ota
.ends int1

.subckt int2 VINP VINN VREFP VREFN VCMI OUTP OUTN SUMP SUMN P1 P1B P1E P2E P2P P2PB P2N P2NB
+ IB VCMO VDD VSS
xsc VINP VINN VREFP VREFN VCMI SUMP SUMN OUTP OUTN P1 P1B P1E P2E P2P P2PB P2N P2NB VDD VSS
+ int2_sc
xota SUMN SUMP OUTP OUTN VCMO IB VDD VSS ota
.ends int2
