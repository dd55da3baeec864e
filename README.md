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

RESULTS_TABLE

Only `SIGNOFF PASS` from `signoff run` is signed off. This first circuit closes with
`SIGNOFF OPEN`: every item that is not met or not built stands in
[signoff/pending](signoff/pending), which CI prints.

## Use

Two commands do all the set-up on a fresh machine of this project's kind:

| What | Command |
|---|---|
| Main job: the telemetry conversion (use case 1) at typical, printing the ones density and the supply current | `make uc1` |
| Tests: build from source and run the project's own tests (what `.ci/run` calls before signoff) | `make test` |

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

TIMING_TABLE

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
