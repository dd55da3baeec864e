* emmsd: second-order switched-capacitor delta-sigma modulator with test mux

.subckt emmsd VDD VSS CLK INP INN VREFP VREFN TEST DOUT DCLK

* INPUT
xmux INP INN VCMO TEST VIP VIN VDD VSS testmux

* LOOP
xint1 VIP VIN VREFP VREFN VCMI O1P O1N S1P S1N P1 P1B P1E P2E P2P P2PB P2N P2NB IB1 VCMO VDD VSS
+ int1
xint2 O1P O1N VREFP VREFN VCMI O2P O2N S2P S2N P1 P1B P1E P2E P2P P2PB P2N P2NB IB2 VCMO VDD VSS
+ int2
xcmp O2P O2N P1 Q QB DOUT VDD VSS comparator

* CLOCKS AND BIAS
xclk CLK Q P1 P1B P1E P1EB P2 P2B P2E P2EB P2P P2PB P2N P2NB DCLK VDD VSS clockgen
xbias IB1 IB2 VCMI VCMO VDD VSS bias

* PHASE WIRING
* both integrators hang on each phase line, about 150 um of metal 2 apiece
xcwp1 P1 VSS cparasitic C=15f
xcwp1b P1B VSS cparasitic C=15f
xcwp1e P1E VSS cparasitic C=15f
xcwp2e P2E VSS cparasitic C=15f
xcwp2p P2P VSS cparasitic C=15f
xcwp2pb P2PB VSS cparasitic C=15f
xcwp2n P2N VSS cparasitic C=15f
xcwp2nb P2NB VSS cparasitic C=15f

.ends emmsd
