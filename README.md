# emmsd

emmsd is a second-order switched-capacitor delta-sigma modulator for the voltage
and current telemetry channel of a power-management chip, on IHP SG13G2 (sg13_lv
MOS, cap_cmim, rppd). It converts a differential input at a 1.024 MHz clock into a
1-bit stream, aiming at 70 dB SNDR in a 4 kHz band (OSR 128) from 1.14 to 1.32 V and
-40 to 125 C, on 30 µA or less. A test controller shorts the input to common mode,
counts the stream and raises a pass flag, so a tester needs no trim and no analog
instrument.

The loop is a Boser-Wooley modulator: two fully differential bottom-plate
integrators of gain 0.5 (Ci = 2 Cs) and a 1-bit quantizer whose decision picks the
reference of both integrators. Each integrator is described by the leaky-integrator
model of Morizio et al., "14-bit 2.2-MS/s Sigma-Delta ADC's", Section III
(see [doc/leaky_integrator.rst](doc/leaky_integrator.rst)).

```
            TEST
             |
 INP --+  +--v----+   +--------+   +--------+   +------------+
       +--| test- |-->| int1   |-->| int2   |-->| comparator |--+--> DOUT
 INN --+  | mux   |   | 2x375f |   | 1x125f |   | StrongARM  |  |
          +--^----+   +--^--^--+   +--^--^--+   +-----^------+  |
             |VCMO      |  | IB1      |  | IB2        | P1      | D
          +--+--------------+------------+--+    +-----+------+  |
          | bias (beta multiplier, rppd)    |    | clockgen   |<-+
          | IB1 IB2 VCMI VCMO               |    | P1 P2 P1E  |---> DCLK
          +---------------------------------+    | P2E P2P P2N|<--- CLK
                                                 +------------+
 VREFP, VREFN: both integrators' reference switches
```

## Results

Every figure below is from transistor-level schematics with estimated wire loads;
nothing is drawn or extracted yet, and the real-number model is not built. The run
that made each figure is named beside it.

The table is `spec/table.md` of the CI signoff run of the first circuit (`signoff run signoff/emmsd.toml`, schematic, mismatch where a row has samples). "not measured" means that ngspice stopped with a too small time step in some runs of the row; see the design notes. That run used the earlier clock generator of 86 transistors, which the design notes describe.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR at -6 dBFS, 1 kHz, 4 kHz band, OSR 128 (model, parameters from extracted blocks) | at least 70 |  | dB |  |  |  | not measured |
| integrator-1 OTA DC gain (extracted) | at least 50 | 56.919 | dB | ss_cold temp=125 | 56.919 | 64.604 | met on the schematic |
| integrator-1 output error 400 ns after a 0.25 V differential input step, of its own final value (extracted) | at most 0.1 | 0.012589 | % | tt temp=-40 | 0.00088241 | 0.012589 | met on the schematic |
| integrator-1 charge-transfer gain, mismatch included (extracted) | at least 0.495, at most 0.505 | 0.49786 |  | ss_cold temp=125 sample 3 | 0.49786 | 0.49917 | met on the schematic |
| ones density over 256 cycles after 32, 100 mV differential DC input (transistors, mismatch) | at least 0.585, at most 0.615 |  |  |  |  |  | not measured |
| test-mode ones count over 256 cycles, input shorted to common mode, no trim (transistors, mismatch) | at least 124, at most 132 |  |  |  |  |  | not measured |
| analog supply current, bench clock and reference excluded (transistors) | at most 30 |  | uA |  |  |  | not measured |
| ones density of the telemetry conversion at typical (transistors, mismatch) | at least 0.585, at most 0.615 |  |  |  |  |  | not measured |
| OTA differential loop phase margin in its integrator's feedback network, worst of both integrators | at least 60 | 67.745 | deg | ff_hot temp=125 | 67.745 | 73.503 | met on the schematic |
| OTA common-mode feedback loop phase margin, worst of both integrators | at least 45 | 63.627 | deg | ff_hot temp=-40 | 63.627 | 82.362 | met on the schematic |
| bias current 20 us after a 10 us supply ramp from 0 V, over its value when started by force | at least 0.95, at most 1.05 | 1 |  | ff_hot temp=125 | 1 | 1 | met on the schematic |
| model ones density less the transistors', use case 1, absolute | at most 0.01 |  |  |  |  |  | not measured |
| failed checks of the controller's self-checking testbench and reset test, an unknown output counting as one | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed controller, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed controller, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| detailed-route violations of the controller in the kit's stock flow | at most 0 |  |  |  |  |  | not measured |
| SNDR at -6 dBFS, 1 kHz (model) | at least 76 |  | dB |  |  |  | not measured (stretch) |
| input-referred offset sigma, untrimmed (schematic mismatch) | at most 1.5 |  | mV |  |  |  | not measured (stretch) |

Other figures, each from the run named:

| Figure | Value | Source and run |
|---|---|---|
| OTA gain at ±0.343 V a side | 56.7 dB at tt, 27 C; 36.4 dB at ss, 1.14 V, 125 C | schematic, `signoff sim ... ota1_dc` at each corner |
| OTA supply current | 8.3 µA at tt, 27 C | schematic, `signoff sim ... ota1_dc --corner tt --at temp=27` |
| Non-overlap, least at ff, 1.32 V, -40 C | 2.43 ns (at least 2) | schematic, `make overlap`, doc/results/overlap.txt |
| Non-overlap, most at ss, 1.14 V, 125 C | 12.39 ns (at most 15) | schematic, `make overlap` |
| Early lead | 1.10 to 2.69 ns | schematic, `make overlap` |
| Clock generator | 46 transistors, no resistor or capacitor; 1.15 µA at tt | cells/clockgen.sch; schematic, `signoff sim ... clockgen --corner tt --samples 0` |
| Charge-transfer gain, pole, Cp/Cs at tt, 27 C | 0.4988, 0.99957, 0.0179 | schematic, `signoff sim ... int1_gain --corner tt --at temp=27 --samples 0`, doc/leaky_integrator.rst |
| Ones density, use case 1, tt | 0.6016 (154 of 256) | schematic, CI signoff run, uc1 tt sample 1; the other five uc1 runs stopped in ngspice |
| Analog supply current, tt, 1.2 V, 27 C | 18.5 µA (at most 30) | schematic, CI signoff run, uc1 tt sample 1 |
| Summing-node common modes, use case 1, tt | 0.299 V (int1), 0.279 V (int2) | schematic, CI signoff run, uc1 tt sample 1 |
| Test count, use case 2 | 128 at tt, 128 at ss_cold, 127 at ff_hot, pass high, equal to the bench's own count of DOUT | schematic, CI signoff run, uc2 tt sample 1, ss_cold sample 2, ff_hot sample 2; the other three runs stopped |
| Input-referred offset | -1.97 to +1.86 mV over the 6 of 20 samples that completed | schematic, CI signoff run, offset at tt |
| SNDR at -6 dBFS | not built: the real-number model comes later | |


Only `SIGNOFF PASS` from `signoff run` is signed off. This first circuit closes with
`SIGNOFF OPEN`: every item that is not met or not built stands in
[signoff/pending](signoff/pending), which CI prints.

## Use

Two commands do all the set-up on a fresh machine of this project's kind:

| What | Command |
|---|---|
| Main job: the telemetry conversion (use case 1) at typical, printing the ones density and the supply current | `make uc1` |
| Tests: build from source and run the project's own tests (what `.ci/run` calls before signoff) | `make test` |

Note that `make uc1` does not complete today: the nominal run at tt stops in
ngspice with a too small time step at 201 µs (one thread, 4.7 minutes on a
shared machine, KLU solver), the open problem in the design notes. Mismatch
sample 1 of the same bench completes in the CI signoff run.

`make test` installs what the build uses (`scripts/setup.sh`), netlists the
schematics with xschem and the kit's xschemrc, compiles the controller for
ngspice's d_cosim and runs the measurement tests. CI (`.ci/run`) then runs
`signoff run` whole on every configuration in `signoff/` and prints the pending
list.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it judges the benches against the locked limits in `signoff/emmsd.limits.toml`. The project needs it and does not test it |
| ngspice 45 | all benches, with the kit's PSP models through OSDI; the controller runs in d_cosim on Icarus |
| xschem | leaf-cell entry and netlisting |
| Icarus Verilog | the controller inside the uc2 bench |
| tclsh, Python 3 with numpy | counting DOUT (`scripts/count_ones.tcl`), fitting the leaky integrator (`scripts/leaky_fit.py`) |

## Ports of emmsd

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V analog supply |
| CLK | in | 1.024 MHz, 50 % duty |
| INP, INN | in | differential input, 0.6 V common mode |
| VREFP, VREFN | in | 0.85 V and 0.35 V reference |
| TEST | in | high: both integrator-1 inputs are tied to VCMO |
| DOUT | out | decision, valid at the rising edge of DCLK |
| DCLK | out | data clock, rises with phase 2 |

The controller `emmsd_ctrl` (rtl/emmsd_ctrl.sv) has the ports clk (DCLK), rst_n,
tm, dout, win_lo[8:0], win_hi[8:0], test_en (to TEST), count[8:0], done and pass.
It waits 32 cycles after test_en, counts ones over 256 cycles, and raises pass when
win_lo <= count <= win_hi. Lowering tm returns it to idle at any time.

## Simulation time

The plan allows 8 minutes of one thread for a 300-cycle transistor record, and
30 minutes for the whole CI run on 8 cores. Both are missed today.

| Record | Wall time | Per simulated cycle | Run and conditions |
|---|---|---|---|
| uc1 at tt, mismatch sample 1, 292 cycles, one ngspice thread | 17.7 min | 3.6 s | CI signoff run of this tree, KLU solver, seven other runs sharing the 8 cores |
| uc1 at tt, no mismatch, 292 cycles, one ngspice thread | 14.0 min | 2.9 s | `signoff sim ... uc1 --corner tt --samples 0` with the sparse solver, four other simulations running |
| uc1 at tt, no mismatch, stopped after 206 cycles, one ngspice thread | 4.7 min | 1.3 s | `signoff sim ... uc1 --corner tt --samples 0` with the present clock generator, KLU solver, other simulations running |
| whole `.ci/run` on a clean clone | 38.5 min (2309 s) | | 8 cores |

Most of each cycle's time goes to the few nanoseconds around the two clock
edges, where the clock generator and the comparator switch. The clock generator
had 86 transistors and four RC delay lines, a third of the modulator's devices,
and now has 46 transistors and no passives. The first 35 µs of the uc1 deck at tt
then take 50 s of CPU instead of 71 to 73 s, at about 165 time points a cycle
(uc1 deck of `signoff sim ... uc1 --corner tt`, cut to 35 µs, both cells run in
turn). Only the third row of the table uses the present clock generator.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the leaf cells |
| spice/ | hand-written SPICE of the integrators and the top level |
| rtl/ | the test controller |
| benches/ | ngspice decks, their shared fixtures, the d_cosim wrapper |
| scripts/ | measurement scripts and set-up |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review, design notes, leaky-integrator parameters |
| tests/ | tests of the measurement scripts; tests/cases holds inputs written here |
