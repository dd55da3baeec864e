emmsd datasheet
===============

emmsd is a second-order switched-capacitor delta-sigma modulator for the voltage
and current telemetry channel of a power-management chip, on IHP SG13G2
(sg13_lv MOS, cap_cmim, rppd). It converts a differential input at a 1.024 MHz
clock into a 1-bit stream with at least 70 dB SNDR in a 4 kHz band (OSR 128),
from 1.14 to 1.32 V and -40 to 125 C, on about 21 µA at typical. A test
controller shorts the input to common mode, counts the stream and raises a
pass flag, so that a tester needs no trim and no analog instrument.

Every figure below names its source: the real-number model (with parameters
from the block simulations at that corner), the schematic, or the extracted
layout of integrator 1, which is the only block drawn. The run that made each
figure is named in the last column. Figures marked CI come from the whole
``signoff run signoff/emmsd.toml`` of the last CI run (commit 2bae004), which
gave SIGNOFF PASS.

Features
--------

- Boser-Wooley loop with two delaying, fully differential, bottom-plate
  integrators of gain 0.5 and a 1-bit StrongARM quantizer
- Input and feedback share one sampling capacitor, so they have no gain mismatch
- Integrator 1 drawn in Magic as one cell with a common-centroid array of twelve
  375 fF cap_cmim units and a ring of dummies, clean in DRC and LVS
- Production test mode: the input is shorted to common mode, and 256 cycles are
  counted after 32 against a window set on pins
- Beta-multiplier bias on rppd with start-up, and common-mode references
  derived from the supply

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - analog supply, 1.14 to 1.32 V
   * - CLK
     - in
     - 1.024 MHz clock, 50 % duty
   * - INP, INN
     - in
     - differential input, common mode 0.6 V
   * - VREFP, VREFN
     - in
     - reference, 0.85 V and 0.35 V (0.5 V differential, full scale)
   * - TEST
     - in
     - high: both integrator inputs are shorted to VCMO (driven by test_en)
   * - DOUT
     - out
     - decision, set by the comparator within 12 ns of the rising edge of P1
       (schematic, ``comparator`` bench at ss, 0.25 mV overdrive)
   * - DCLK
     - out
     - data clock, rises with phase 2. DOUT has about 400 ns of setup and
       490 ns of hold at its rising edge

The controller ``emmsd_ctrl`` (rtl/emmsd_ctrl.sv) is delivered as synthesisable
SystemVerilog. Its ports are clk (DCLK), rst_n, tm, dout, win_lo[8:0],
win_hi[8:0], test_en, count[8:0], done and pass (doc/controller.rst).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.14 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - Clock
     - 1.024 MHz, 50 % duty, 2 ns edges, characterised from a 50 Ω source
   * - Reference
     - 0.85 V and 0.35 V, characterised through 1 kΩ each
   * - Input
     - common mode 0.6 V, characterised through 1 kΩ each. Sine inputs to
       -6 dBFS (0.25 V peak differential). DC inputs to ±0.4 V differential
       (0.8 of full scale), where both integrators clip. At 0.40 V, ss, 1.14 V and
       125 C the count is 230 of 256, 0.4 under (1+u)/2 (transistors, integrator
       1 extracted, ``make dc_range``)
   * - Loads
     - DOUT, DCLK and TEST each drive or are driven by one sg13g2_buf_1

Characteristics
---------------

Typical is tt, 1.2 V, 27 C. The corners are ss at 1.14 V with worst-case
passives and ff at 1.32 V with best-case passives, each at -40 C and 125 C
where the row sweeps temperature.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source and run
   * - SNDR
     - -6 dBFS, 1 kHz, 4 kHz band; tt at 1.2 V, ss at 1.14 V and ff at 1.32 V,
       each at -40 C and 125 C; tt and ff at 1.14 V, 125 C
     - 70.5 dB (ff, 1.14 V, 125 C)
     - 76.0 dB
     - 77.4 dB (tt and ff, -40 C)
     - at least 70 dB
     - model, ``model`` bench, CI run of 2bae004 (rows ``sndr`` and ``sndr_low_supply``; typical from ``signoff sim signoff/emmsd.toml model --corner tt --at temp=27`` on commit 5989100, before the capacitance and noise decks were merged)
   * - Ones density, use case 1
     - 100 mV DC, 256 cycles after 32, two mismatch samples a corner
     - 0.5977 (153)
     -
     - 0.6016 (154)
     - 0.585 to 0.615
     - transistors, integrator 1 extracted, ``uc1``, CI
   * - Test count, use case 2
     - input shorted, 256 cycles after 32, two mismatch samples a corner
     - 127 (tt)
     - 128
     - 128
     - 124 to 132
     - transistors, integrator 1 extracted, ``uc2``, CI run of 2bae004
   * - Analog supply current
     - tt, 1.2 V, 27 C, clock and reference excluded
     - 21.1 µA
     -
     - 21.2 µA
     - at most 30 µA
     - transistors, integrator 1 extracted, ``uc1``, CI run of 2bae004
   * - Analog supply current at the corners
     - ss, 1.14 V, -40 C and ff, 1.32 V, 125 C
     - 13.5 µA (ss)
     -
     - 36.3 µA (ff)
     - none
     - transistors, integrator 1 extracted, ``uc1``, CI
   * - Integrator 1 OTA DC gain
     - every corner, -40 C and 125 C
     - 57.1 dB (ss, 125 C)
     -
     - 64.6 dB
     - at least 50 dB
     - extracted, ``ota1_dc``, CI
   * - Integrator 1 settling error
     - 400 ns after a 0.25 V output step (input at 0)
     -
     -
     - 0.026 % (ss, -40 C)
     - at most 0.1 %
     - extracted, ``int1_step``, CI
   * - Integrator 1 charge-transfer gain
     - ten mismatch samples a corner
     - 0.4992
     -
     - 0.5004
     - 0.495 to 0.505
     - extracted, ``int1_gain``, CI
   * - OTA loop phase margin
     - integrating phase (phase 2), worst of both integrators
     - 67.4 deg (ff, 125 C)
     -
     - 73.3 deg
     - at least 60 deg
     - schematic, ``ota_loop``, CI
   * - CMFB loop phase margin
     - integrating phase (phase 2), worst of both integrators
     - 63.0 deg (ff, -40 C)
     -
     - 82.1 deg
     - at least 45 deg
     - schematic, ``ota_loop``, CI
   * - Bias start-up
     - current after a 10 µs ramp over its forced value
     - 1.000
     -
     - 1.000
     - 0.95 to 1.05
     - schematic, ``bias_start``, CI
   * - Input-referred offset
     - sigma of 20 samples, untrimmed
     -
     - 0.98 mV
     -
     - stretch: at most 1.5 mV
     - transistors, integrator 1 extracted with its clock generator, bias and
       test mux, ``offset``, 20 samples on this tree (0.98023 mV)
   * - Model against transistors
     - ones density of use case 1, tt
     -
     - 0 (154 and 154 of 256)
     -
     - at most 0.01
     - model and transistors, ``agree``, CI

Production test
---------------

A tester raises tm. After a two-stage synchroniser the controller asserts
test_en on the third DCLK edge, which shorts both inputs to VCMO through the
test mux. It drops the decisions of the next 32 edges, counts the ones of the
256 after them, and asserts done on the 288th edge, about 284 µs after tm.
pass is high while done is high and win_lo <= count <= win_hi. Lowering tm at
any time releases test_en and clears the count. We recommend a window of 124 to
132, which is the specification's limit for the count.

The controller's testbench and reset test pass with no failed check, and the
stock OpenROAD flow routes it with no violation and positive slack at both
Liberty corners with a 5 % derate (figures below, CI).

Layout
------

Integrator 1 (cell ``int1``) is drawn by layout/int1.tcl. It is 165.0 × 234.6 µm
(38,728 µm²), clean in the kit's DRC and matched by LVS (``signoff run
signoff/int1.toml``, SIGNOFF PASS in CI). Its extracted netlist, capacitance
only, stands for integrator 1 in every transistor bench and in the model's block
simulations.

.. image:: int1_layout.png
   :width: 300

The other blocks (integrator 2, comparator, clock generator, bias, test mux) are
schematics with estimated wire loads. They are not drawn, so no area is given
for the whole modulator.

Curves
------

The model's output spectrum at -6 dBFS, at tt, -40 C and at ss, 1.14 V,
125 C, and integrator 1's OTA gain against differential output at
each corner, both from the ``model`` bench of the CI run (``make plots``):

.. image:: model_spectrum.png

.. image:: ota1_gain.png

Limitations
-----------

- The SNDR is that of the real-number model. Its noise is an estimate from
  ``.noise``, because ngspice has no periodic noise analysis, and the model has
  no mismatch (doc/model.rst).
- The stretch SNDR of 76 dB is missed at three of the six cases of its row
  (72.2 dB at ss, 1.14 V, 125 C) and at the SNDR row's minimum.
- In the holding phase (phase 1), where Ci alone closes integrator 2's loop
  with a feedback factor near 1, its margins are lower than the table's, under
  60 deg at ff (double-injection runs, not a bench of this tree).
- Only integrator 1 is drawn.
- One 300-cycle transistor record costs 86,600 to 95,900 device evaluations
  a simulated cycle (Newton iterations times its 308 MOS devices, CI's
  mismatch samples), 0.54 to 0.58 of the count before, against a target of
  half (signoff/pending, ``record_cpu``). On an 8-core Intel(R) Xeon(R)
  Processor @ 2.00GHz a record takes 5 to 6 minutes of one core, against 8.7
  to 11.8 before (doc/results/ci_cost.rst).
- Records still stop now and then with NaN as the comparator decides, and
  -6 dBFS sine records stop within 618 to 1604 cycles (signoff/pending,
  ``record_stops``).
