* Integrator 1: the drawn core of emmsd, one switched-capacitor cell around one OTA

* This is the schematic that the layout of int1 is matched against, so it
* holds kit devices only (through int1_sc and ota); its wiring comes from the
* extraction. It has a file of its own so that no bench can define int1 ahead
* of the netlist that signoff supplies.

* The summing node SUMP feeds the OTA's inverting input, so Ci from SUMP to
* OUTP closes negative feedback and OUTP follows VINP.

.subckt int1 VINP VINN VREFP VREFN VCMI OUTP OUTN SUMP SUMN P1 P1B P1E P2E P2P P2PB P2N P2NB
+ IB VCMO VDD VSS
xsc VINP VINN VREFP VREFN VCMI SUMP SUMN OUTP OUTN P1 P1B P1E P2E P2P P2PB P2N P2NB VDD VSS
+ int1_sc
xota SUMN SUMP OUTP OUTN VCMO IB VDD VSS ota
.ends int1
