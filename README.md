# emmsd

emmsd is a second-order switched-capacitor delta-sigma modulator for the voltage
and current telemetry channel of a power-management chip, on IHP SG13G2 (sg13_lv
MOS, cap_cmim, rppd). It converts a differential input at a 1.024 MHz clock into a
1-bit stream with at least 70 dB SNDR in a 4 kHz band (OSR 128) from 1.14 to 1.32 V
and -40 to 125 C, on 30 µA or less. A test controller shorts the input to common mode,
counts the stream and raises a pass flag, so a tester needs no trim and no analog
instrument.

The loop is a Boser-Wooley modulator: two fully differential bottom-plate
integrators of gain 0.5 (Ci = 2 Cs) and a 1-bit quantizer whose decision picks the
reference of both integrators. Each integrator is described by the leaky-integrator
model of Morizio et al., "14-bit 2.2-MS/s Sigma-Delta ADC's", Section III
(see [doc/leaky_integrator.rst](doc/leaky_integrator.rst)). A real-number
SystemVerilog model of the loop takes each integrator's gain, leak and charge
sharing from block simulations at the same corner and gives the SNDR
([doc/model.rst](doc/model.rst)). The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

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

Integrator 1 is drawn, and its extracted netlist (capacitance only) stands for it
in every bench that holds it; the other blocks are transistor-level schematics
with estimated wire loads. The SNDR comes from the real-number model, whose
parameters come from the model bench's own block simulations at that corner
(integrator 1 extracted). The rows that the specification marks "(extracted)" are
judged on the extracted netlist, although signoff labels every analog row "met on
the schematic" because the rest of each bench is schematic.

The table is `spec/table.md` of `.ci/run` on a clean clone of 2bae004, run on the
8 cores of an Intel(R) Xeon(R) Processor @ 2.00GHz in 1950 s and 189.6
core-minutes: `signoff/emmsd.toml` and `signoff/int1.toml` both gave SIGNOFF PASS
with every planted fault caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR at -6 dBFS, 1 kHz, 4 kHz band, OSR 128 (model, parameters from extracted blocks) | at least 70 | 72.225 | dB | ss_cold temp=125 | 72.225 | 77.414 | met on the schematic |
| SNDR at -6 dBFS, 1 kHz, 4 kHz band, OSR 128, at 1.14 V and 125 C (model, parameters from extracted blocks) | at least 70 | 70.493 | dB | ff_hot temp=125 vdd=1.14 | 70.493 | 71.295 | met on the schematic |
| integrator-1 OTA DC gain (extracted) | at least 50 | 57.1 | dB | ss_cold temp=125 | 57.1 | 64.603 | met on the schematic |
| integrator-1 output error 400 ns after a 0.25 V differential output step, of its own final value (extracted) | at most 0.1 | 0.02571 | % | ss_cold temp=-40 | 0.0019788 | 0.02571 | met on the schematic |
| integrator-1 charge-transfer gain, mismatch included (extracted) | at least 0.495, at most 0.505 | 0.49917 |  | ss_cold temp=125 sample 2 | 0.49917 | 0.50045 | met on the schematic |
| ones density over 256 cycles after 32, 100 mV differential DC input (transistors, mismatch) | at least 0.585, at most 0.615 | 0.59766 |  | tt sample 1 | 0.59766 | 0.60156 | met on the schematic |
| test-mode ones count over 256 cycles, input shorted to common mode, no trim (transistors, mismatch) | at least 124, at most 132 | 127 |  | tt sample 1 | 127 | 128 | met on the schematic |
| analog supply current, bench clock and reference excluded (transistors) | at most 30 | 21.217 | uA | tt sample 1 | 21.084 | 21.217 | met on the schematic |
| ones density of the telemetry conversion at typical (transistors, mismatch) | at least 0.585, at most 0.615 | 0.59766 |  | tt sample 1 | 0.59766 | 0.60156 | met on the schematic |
| OTA differential loop phase margin in its integrator's feedback network, worst of both integrators | at least 60 | 67.362 | deg | ff_hot temp=125 | 67.362 | 73.293 | met on the schematic |
| OTA common-mode feedback loop phase margin, worst of both integrators | at least 45 | 63.002 | deg | ff_hot temp=-40 | 63.002 | 82.052 | met on the schematic |
| bias current 20 us after a 10 us supply ramp from 0 V, over its value when started by force | at least 0.95, at most 1.05 | 1 |  | tt temp=125 | 1 | 1 | met on the schematic |
| model ones density less the transistors', use case 1, absolute | at most 0.01 | 0 |  | tt | 0 | 0 | met on the schematic |
| failed checks of the controller's self-checking testbench and reset test, an unknown output counting as one | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed controller, slow and fast corners, 5% derate | at least 0 | 398.23 | ns | tt | 398.23 | 398.23 | met |
| worst hold slack of the routed controller, slow and fast corners, 5% derate | at least 0 | 0.125 | ns | tt | 0.125 | 0.125 | met |
| detailed-route violations of the controller in the kit's stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| SNDR at -6 dBFS, 1 kHz (model) | at least 76 | 72.225 | dB | ss_cold temp=125 | 72.225 | 77.414 | missed on the schematic (stretch) |
| input-referred offset sigma, untrimmed (schematic mismatch) | at most 1.5 | 0.98023 | mV | tt, sigma of 20 samples | 0.98023 | 0.98023 | met on the schematic (stretch) |

Other figures, each from the run named:

| Figure | Value | Source and run |
|---|---|---|
| SNDR at -6 dBFS by corner | 77.4 and 73.8 dB at tt (-40 C, 125 C), 75.9 and 72.2 dB at ss_cold, 77.4 and 74.8 dB at ff_hot; 71.3 dB at tt and 70.5 dB at ff_hot with 1.14 V, 125 C, the lowest, where integrator 1's OTA has 42.7 and 41.6 dB at 0.6 V; 76.0 dB at tt, 27 C | model, the CI run above; tt, 27 C from `signoff sim signoff/emmsd.toml model --corner tt --at temp=27` on commit 5989100, before the capacitance and noise decks were merged |
| Stretch SNDR of 76 dB | missed at three of the six cases of its row, worst 72.2 dB at ss, 1.14 V, 125 C, where integrator 1's OTA has 43.4 dB at 0.6 V | model, the same run |
| Model noise per cycle at integrator 1's input | 264 to 379 µV (23 to 33 µV in band); an estimate from `.noise` | model bench, the same run |
| Model against transistors, use case 1 at tt | 154 and 154 ones of 256 | model and extracted int1, `agree`, the same run |
| OTA gain at ±0.343 V a side | 34.5 dB at ss, 1.14 V, 125 C and 39.4 dB at -40 C (the limit of 50 dB holds at rest) | extracted, `signoff sim ... ota1_dc --corner ss_cold --samples 0` |
| OTA gain against differential output | printed as `av_db_p100` to `av_db_p750` and `av_db_m*` at every corner; at ss, 125 C 56.4 dB at 0.4 V, 43.4 dB at 0.6 V, 29.1 dB at 0.75 V; plotted in doc/ota1_gain.png | extracted, the same run |
| Non-overlap, least at ff, 1.32 V, -40 C | 2.27 ns (at least 2) | schematic, `make overlap`, doc/results/overlap.txt |
| Non-overlap, most at ss, 1.14 V, 125 C | 12.61 ns (at most 15) | schematic, `make overlap` |
| Early lead | 1.11 to 2.40 ns | schematic, `make overlap` |
| Clock generator | 50 transistors, four of them MOS capacitors on the delay nodes, no resistor or capacitor; 1.39 µA at tt | cells/clockgen.sch; schematic, `signoff sim ... clockgen --corner tt --samples 0` |
| Comparator decision at 0.25 mV overdrive | 9.3 ns at tt, 12.0 ns at ss_cold, 8.6 ns at ff_hot | schematic, `signoff sim ... comparator --corner C --samples 0` |
| Comparator offset and supply current | within ±0.1 mV; 0.24 µA at tt, 0.48 µA at ff_hot | schematic, the same comparator runs |
| Ones density, use case 1 | 153 and 154 of 256 (0.5977 and 0.6016) at tt, 153 in both samples at ss_cold and at ff_hot | extracted int1, CI run, uc1 samples 1 and 2 |
| Analog supply current | 21.1 and 21.2 µA at tt (at most 30); 13.5 and 13.6 µA at ss_cold; 36.2 and 36.3 µA at ff_hot | extracted int1, CI run, uc1 |
| Test count, use case 2 | 127 and 128 at tt, 128 at ss_cold and ff_hot, pass and done high | extracted int1, CI run, uc2 at every corner |
| Input-referred offset | -2.27 to +1.67 mV over 20 samples, sigma 0.983 mV; five samples within 0.040 mV of the modulator record at tt, and nominal figures within 0.001 mV at every corner | extracted int1 alone with its clock generator, bias, test mux and integrator 2's sampling network, offset at tt in the a06ef7a run |
| Controller | 0 failed checks of 44,124 (testbench) and 290 (reset test); 219 cells, 121.6 × 121.6 µm die; setup slack 398.2 ns and hold slack 0.125 ns, worst of slow and fast with a 5 % derate; no route violation | RTL in Icarus and routed layout with OpenRCX parasitics, `ctrl_sim` and `ctrl_flow` in the signoff run (doc/controller.rst) |
| Planted faults | clockgen_p2pb_gate (a gate label in the clock generator) caught by int1_settling (0.19 to 0.75 % at four of six cases); emmsd_input_swap (103 ones at tt) and emmsd_cmp_swap (256 ones) caught by the model's agreement; ctrl_window_edge by the controller's bench; int1_rppd_drop by LVS | the fault checks of the a06ef7a run (4 of 4) and of signoff/int1.toml |
| DC range, 0.40 V at ss, 1.14 V, 125 C | 230 of 256 ones (0.8984), 0.4 count under (1+u)/2; 24.5 µA | extracted int1, `make dc_range`, doc/results/dc_range.txt |
| Short records that run through | 24 of 24 on the 20 ns step cap (9 of 24 on the first circuit) | extracted int1, `make robust`, doc/results/robust.txt |
| Block rows at ten crossed corners | all 90 checks hold; OTA gain at ±0.343 V a side down to 32.1 dB at 1.14 V, 125 C | extracted int1, `make crossed`, doc/results/crossed.txt |

Only `SIGNOFF PASS` from `signoff run` is signed off. Whatever is not met stands in
[signoff/pending](signoff/pending), which CI prints.

## Use

Two commands do all the set-up on a fresh machine of this project's kind:

| What | Command |
|---|---|
| Main job: the telemetry conversion (use case 1) at typical, printing the ones density and the supply current | `make uc1` |
| Tests: build from source and run the project's own tests (what `.ci/run` calls before signoff) | `make test` |

`make uc1` runs the nominal record at tt on one ngspice thread. It read 154 ones
of 256 (0.6016) at 21.082 µA on this tree, and 154 at 21.005 µA at the records'
earlier tolerances. A record takes 5 to 6 minutes of one core of an 8-core
Intel(R) Xeon(R) Processor @ 2.00GHz, against 8.7 to 10.2 before
(doc/results/ci_cost.rst).

`make test` installs what the build uses (`scripts/setup.sh`), netlists the
schematics with xschem and the kit's xschemrc, compiles the controller for
ngspice's d_cosim, draws integrator 1, and runs the project's own tests (the
measurement scripts, the model and its spectrum, and the controller's bench and
flow parsers). CI (`.ci/run`) then runs `signoff run` whole on every configuration
in `signoff/` and prints the pending list.

Other targets, for work on the design:

| Target | What it does |
|---|---|
| `make model-test` | the model's and the spectrum's tests alone |
| `make ctrl-sim`, `make ctrl-flow` | the controller's testbench and reset test in Icarus; its stock OpenROAD flow with slack at the slow and fast Liberty corners |
| `make plots` | the datasheet's curves from the model bench of a whole signoff run |
| `make overlap`, `make robust`, `make crossed`, `make dc_range` | recorded runs, written to doc/results |
| `make layout`, `make layout-plot` | integrator 1's GDS and its picture |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it judges the benches against the locked limits in `signoff/emmsd.limits.toml`. The project needs it and does not test it |
| ngspice 45 | all benches, with the kit's PSP models through OSDI; the controller runs in d_cosim on Icarus |
| xschem | leaf-cell entry and netlisting |
| Icarus Verilog | the controller inside the uc2 bench, its testbench and reset test, and the real-number model (`model/`) |
| OpenROAD flow scripts, OpenROAD, Yosys | the controller's stock flow on sg13g2_stdcell and its timing at both Liberty corners (`scripts/ctrl_flow.tcl`) |
| tclsh, Python 3 with numpy | counting DOUT (`scripts/count_ones.tcl`), fitting the leaky integrator (`scripts/leaky_fit.py`), the model bench (`scripts/model_bench.tcl`) and runner (`scripts/model.tcl`), the spectrum (`scripts/sndr.py`), tallying the recorded runs (`scripts/robust.tcl`, `scripts/crossed.tcl`) |
| matplotlib | the datasheet's curves (`scripts/datasheet_plots.py`) |
| Magic | drawing integrator 1 (`layout/int1.tcl`) and, inside `signoff`, its extraction |
| KLayout (Python module) | adding EXTBlock to Magic's rppd (`layout/extblock.py`) and the layout picture (`layout/plot.py`); inside `signoff`, the kit's DRC deck |
| Netgen | LVS, inside `signoff` |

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

## Drawn core

Integrator 1 (its OTA, the 16 switches and the common-centroid array of 12
cap_cmim units with a ring of 18 dummies) is drawn by `layout/int1.tcl` in Magic
from a table of the schematic's sizes. `make layout` writes build/layout/int1.gds
and `make layout-plot` redraws the picture below. The two input-pair devices are
split in halves placed ABBA, and the Cs and Ci units of both sides are
point-symmetric about the array's centre.

![int1 layout](doc/int1_layout.png)

| Figure | Value | Source and run |
|---|---|---|
| Size | 165.0 × 234.6 µm, 38,728 µm² | `signoff run signoff/int1.toml` |
| DRC, LVS | clean; LVS matches spice/int1.spice | `signoff run signoff/int1.toml`, SIGNOFF PASS |
| OTA DC gain in the core, phase-2 network closed | 56.9 dB worst (ss_cold, 125 C; at least 50) | extracted, `int1_dc` in the same run |
| Wiring on the outputs and summing nodes | 62 and 63 fF on OUTP and OUTN, 73 fF on each summing node | extracted, Magic, capacitance only |
| Cs and Cp at tt | 758.1 fF and 11.5 fF (Cp/Cs 0.0152) | extracted, `signoff sim ... int_cap --corner tt --samples 0` |
| Planted layout fault (a sense resistor shorted by its own head) | caught by LVS | `signoff run signoff/int1.toml`, faults |

Its extracted netlist stands for integrator 1 in `ota1_dc`, `int1_step`,
`int1_gain`, `int_cap`, `uc1`, `uc2`, `offset`, `robust` and the model's block
simulations. Integrator 2, the
comparator, the clock generator, the bias and the test mux stay schematics with
estimated wire loads.

## Simulation time

Every time here was taken on one 8-core machine of the project's kind, an
Intel(R) Xeon(R) Processor @ 2.00GHz (KVM) as `lscpu` names it, and core-minutes
are user plus system time. Machines of one kind differ by nearly a factor of two
in speed, so a record's cost is also given as a count that no machine moves:
device evaluations a simulated cycle, Newton iterations (printed by ngspice after
every uc1, uc2, robust, offset and int1_gain transient) times the record's MOS
devices (308 in uc1 and uc2).

The budget is the whole CI run within 30 minutes on 8 cores and within CI's
120-minute limit on 2 cores, and the present aim is 90 minutes on 2 cores at
half of the old tree's core-minutes. The 120-minute limit holds; the rest is
not met yet (`ci_cpu` and `record_cpu` in signoff/pending):

| Run | Cores | Wall | Core-minutes |
|---|---|---|---|
| `.ci/run`, clean clone of a33099c (before this work) | 2 (`taskset -c 0,1`) | 181.0 min | 340.8 |
| `.ci/run`, clean clone of a06ef7a (offset row, block decks, faults) | 8 | 53.6 min | 292.6 |
| `.ci/run`, clean clone of a33099c again, beside the next run | 2 (`taskset -c 2,3`) | 183.6 min | 342.5 |
| `.ci/run`, clean clone of a07d12c (records and int1_gain cut as well) | 2 (`taskset -c 0,1`) | 99.5 min | 187.5 |
| `.ci/run`, clean clone of 154dd0e (offset bench shortened as well) | 6 | 38.8 min | 186.1 |
| `.ci/run`, clean clone of 2bae004 (the `sndr_low_supply` row's two model runs added) | 8 | 32.5 min | 189.6 |

Both 2-core runs had other simulations on the remaining cores; the a07d12c run
was made beside the old tree's own CI on two of them. The 6- and 8-core runs
share each core's memory with more runs, so their core-minutes are higher for
the same work and not comparable with the 2-core ones; they gave SIGNOFF PASS
for both configurations with every fault caught, as the a07d12c run did. Each bench's
share of the a07d12c run,
summed over its runs from their start and end times, so that waiting for a core
counts too (doc/results/ci_cost.rst has the old tree's table):

| Bench | Runs | Minutes, a33099c | Minutes, a07d12c |
|---|---|---|---|
| uc2 | 6 | 60.2 | 34.5 |
| uc1 | 6 | 55.3 | 33.5 |
| offset | 20 | 86.6 | 28.4 |
| int1_gain | 60 | 35.7 | 24.0 |
| model (block simulations) | 48 | 26.5 | 18.6 |
| agree | 9 | 15.1 | 6.4 |
| faults | | 49.9 | 31.2 |
| int1_step, ota1_dc, ota_loop, bias_start | 24 | 16.1 | 11.6 |
| int1_dc (signoff/int1.toml) | 6 | not listed | 7.5 |

The records run at reltol 2e-3 and trtol 40 with a 50 ns step cap and two
breakpoints where the comparator regenerates: 0.54 to 0.58 of the old device
evaluations a cycle, the same counts within one and the supply within 0.1 µA
(design notes, "A record cost 530 Newton iterations a cycle"). `int1_gain` fits
a 9.29 µs record in place of 20 µs, and the offset bench reads its first window
at edge 9 in place of 17 (design notes, "Half-length gain record" and "Slow
start of VCMI"). At these tolerances records still stop now and then as the
comparator decides, and sooner than before (`record_stops`).

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the leaf cells |
| spice/ | hand-written SPICE of the integrators and the top level; int1.spice is the drawn core's schematic |
| layout/ | the Magic script that draws integrator 1, and its GDS helpers |
| corners/ | corner definitions of the crossed-corner runs, for `signoff sim` only |
| rtl/ | the test controller |
| model/ | the real-number model of the loop |
| flow/ | the controller's flow configuration and constraints |
| benches/ | ngspice decks, their shared fixtures, the d_cosim wrapper |
| scripts/ | measurement scripts and set-up |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, leaky-integrator parameters, the model, the controller, plots, recorded runs in doc/results |
| tests/ | tests of the measurement scripts; tests/cases holds inputs written here, tests/faults the planted faults |
