* Integrator 2: one switched-capacitor cell around one OTA, with its wire loads

* The summing node SUMP feeds the OTA's inverting input, so Ci from SUMP to
* OUTP closes negative feedback and OUTP follows VINP. Integrator 1 is the
* drawn cell int1 (spice/int1.spice); integrator 2 is not drawn, so its wiring
* is estimated here and not in the leaf schematics, whose devices are all
* kit devices.

.subckt int2 VINP VINN VREFP VREFN VCMI OUTP OUTN SUMP SUMN P1 P1B P1E P2E P2P P2PB P2N P2NB
+ IB VCMO VDD VSS
xsc VINP VINN VREFP VREFN VCMI SUMP SUMN OUTP OUTN P1 P1B P1E P2E P2P P2PB P2N P2NB VDD VSS
+ int2_sc
xota SUMN SUMP OUTP OUTN VCMO IB VDD VSS ota

* WIRE LOADS OF THE SWITCHED NETWORK
* one 9 um unit of Cs and two of Ci a side, with their switches beside them
xcwbpp xsc.BPP VSS cparasitic C=4f
xcwbpn xsc.BPN VSS cparasitic C=4f
xcwtpp xsc.TPP VSS cparasitic C=3f
xcwtpn xsc.TPN VSS cparasitic C=3f
xcwsp SUMP VSS cparasitic C=5f
xcwsn SUMN VSS cparasitic C=5f
xcwop OUTP VSS cparasitic C=10f
xcwon OUTN VSS cparasitic C=10f
* output to summing node, across the Ci array
xcwosp OUTP SUMP cparasitic C=0.5f
xcwosn OUTN SUMN cparasitic C=0.5f

* WIRE LOADS OF THE OTA
* OUTP and OUTN run the width of the output stack, the folding nodes the
* width of the input pair
xcwotap OUTP VSS cparasitic C=5f
xcwotan OUTN VSS cparasitic C=5f
xcwfp xota.foldp VSS cparasitic C=3f
xcwfn xota.foldn VSS cparasitic C=3f
xcwinp SUMN VSS cparasitic C=3f
xcwinn SUMP VSS cparasitic C=3f
.ends int2
