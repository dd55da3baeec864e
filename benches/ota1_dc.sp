OTA DC gain inside integrator 1, phase-2 network closed

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
* the bias block has a supply of its own, so i(vdd) is integrator 1's alone
vddbias vddb 0 {vdd}
xbias ib ib_spare vcmi vcmo vddb 0 bias
* the spare output sinks into the same diode as an OTA's reference input
xspare ib_spare ib_spare vddb vddb sg13_lv_pmos w=8u l=2u ng=4 m=1

* PHASE 2 HELD
vhi hi 0 {vdd}
vlo lo 0 0

* INPUT AND REFERENCE AT THEIR LEVELS
vin ins 0 0.6
rinp ins vinp 1k
rinn ins vinn 1k
vrefp refps 0 0.85
rrefp refps vrefp 1k
vrefn refns 0 0.35
rrefn refns vrefn 1k

* SUMMING NODES AROUND VCMI
* SUMN is the OTA's non-inverting input, so the output rises with diff
vdiff diff 0 dc 0 ac 1
ep sump_source vcmi diff 0 -0.5
en sumn_source vcmi diff 0 0.5
rsump sump_source sump 1k
rsumn sumn_source sumn 1k

xdut vinp vinn vrefp vrefn vcmi outp outn sump sumn lo hi lo hi hi lo lo hi ib vcmo vdd 0 int1

* INTEGRATOR-2 SAMPLING CAPACITORS
xloadp outp 0 cap_cmim w=9.07u l=9.07u
xloadn outn 0 cap_cmim w=9.07u l=9.07u

* The bias is bench circuitry where signoff/int1.toml runs this deck as int1_dc,
* which lists int1 alone.
.include build/netlist/bias.spice

.include benches/ota_gain.control
.end
