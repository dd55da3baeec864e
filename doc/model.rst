Real-number model
=================

The model steps the Boser-Wooley loop once a clock cycle in real numbers. Each
integrator follows the leaky-integrator recursion of Morizio et al., "14-bit
2.2-MS/s Sigma-Delta ADC's" (IEEE Journal of Solid-State Circuits, 2000),
Section III, as written in ``doc/leaky_integrator.rst``, with its OTA's gain taken
at the output that the step reaches. It is SystemVerilog in ``model/`` and runs on
Icarus (``iverilog -g2012``). ``scripts/model.tcl`` compiles and runs it and measures
the bit stream with ``scripts/sndr.py``.

Loop equations
--------------

All voltages are differential, n counts clock cycles and y is +1 or -1. Charge
is conserved at the summing node in phase 2. With the summing node at -x/A(x),
the charge held on Ci for an output x, in volts of output at the rest gain A0, is

.. math::

   q(x) = x\,\frac{1 + 1/A(x)}{1 + 1/A_0}

and each phase 2 moves an integrator with input u and input-referred noise e from
q[n] to

.. math::

   q(x[n+1]) + L\,\frac{x[n+1]}{A(x[n+1])} = q[n] + G\,(u[n] + e[n] - V_{ref}\,y[n])

.. math::

   G = \frac{a}{1 - a\,(1 + s)/A_0} \qquad L = G\,(1 + s)

The second term on the left is the charge that Cs and its top-plate parasitic Cp
keep at the summing node, which phase 1 returns to VCMI. It is the leak of
equations (12) to (14) and the charge sharing of Cp. Here a is the fitted
charge-transfer gain at rest (alpha gamma), s = Cp/Cs from the capacitance
probes, A(v) the OTA's DC gain at differential output v and A0 its gain at rest.
With A = A0 throughout, the recursion is x[n+1] = p x[n] + a (u - Vref y) with
p = 1/(1 + L/A0). A(v) is linear in dB between the table's points and held at
the end points beyond ±0.75 V. The model finds x[n+1] in three passes, starting
from the output at rest gain.

The gain error that A(x) causes sits in q(x), a static map from held charge to
output. The loop's integrator is the charge, so that error is not accumulated.
Only the leak, which depends on x/A(x), is an error at the input each cycle. An
earlier form of the model scaled the whole step by a gain error read at the
output, and gave 67.2 dB at ss, 1.14 V and 125 C where this form gives the
figure in the results below (design notes, "Model SNDR under 70 dB at ss,
125 C").

The two integrators and the quantizer are connected as in the circuit:

* integrator 1 takes the input, u = vin[n], with noise e1 of rms ``noise1_uv``
* integrator 2 takes integrator 1's held output, u = x1[n] (delaying), with noise
  e2 of rms ``noise2_uv``
* y[n] = +1 when x2[n] > ``comp_offset_mv``, else -1, and both integrators
  subtract Vref y[n]

With ideal parameters this is the loop with noise transfer (1 - z^-1)^2 and signal
transfer z^-2. The arrangement was checked against an independent numpy loop of
the ideal recursion in the same order, which gave 85.54 dB at -6 dBFS. With
160 dB OTAs the model leaks 5e-9 a cycle and gives 85.86 dB, which shows how far
a tonal figure moves with a very small change.

The input of cycle n is vin[n] = dc + m Vref sin(2 pi f n / fs), with fs =
1.024 MHz and m the amplitude over Vref. The noise is drawn from one seeded
normal generator, e1 before e2 in every cycle, so two runs with the same files and
seed give the same stream.

Parameter file
--------------

The file holds one ``name = value`` a line, ``#`` starts a comment and blank lines
are allowed. Every name below is required once. A missing, repeated or unknown
name, a value that is not a finite number, or a value outside its range (a gain
outside 0 to 1, a negative share, or an OTA gain anywhere in the table of
2 (1 + L) or less, where the integrator can no longer hold its charge) stops the
model
with a message naming the parameter and a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - Meaning
   * - ``vref``
     - bench reference (VREFP - VREFN)
     - differential reference and full scale, V
   * - ``int1_gain``
     - ``int1_gain``, fitted by ``scripts/leaky_fit.py``
     - alpha gamma of integrator 1 at rest
   * - ``int1_share``
     - ``int_cap``
     - Cp/Cs of integrator 1, which enters k only
   * - ``int1_a_db_0``, ``int1_a_db_p100`` to ``int1_a_db_p750``, ``int1_a_db_m100`` to ``int1_a_db_m750``
     - DC sweep of the OTA in integrator 1's operating point
     - OTA DC gain in dB at rest and at ±0.10, 0.20, 0.30, 0.40, 0.45, 0.50, 0.55,
       0.60, 0.65, 0.70 and 0.75 V differential output
   * - ``int2_gain``, ``int2_share``, ``int2_a_db_*``
     - the same measurements on integrator 2
     - the same for integrator 2
   * - ``comp_offset_mv``
     - comparator
     - comparator input offset, mV
   * - ``noise1_uv``, ``noise2_uv``
     - ``.noise`` of each integrator
     - input-referred rms noise per cycle at the integrator's input, µV

Parameters at each corner
-------------------------

The signoff bench ``model`` (``scripts/model_bench.tcl``) writes the file at the
row's corner and temperature before each run. It runs the project's block decks
through the corner's header and the netlists that signoff supplies, with
integrator 1 from its extracted layout and the other blocks from their
schematics, and leaves each deck, log and the parameter file in its run folder.

.. list-table::
   :header-rows: 1

   * - Deck
     - Parameters
   * - ``int1_gain``, ``int2_gain`` (20 µs transient, decision pattern 1 0 1 1 0)
     - ``intN_gain``, fitted by ``scripts/leaky_fit.py``, and the fitted pole,
       which is printed beside the model's figures for comparison
   * - ``int_cap`` (AC probes of both integrators)
     - ``intN_share``
   * - ``ota1_dc``, ``ota2_dc`` (DC sweep of the OTA in its phase-2 network)
     - ``intN_a_db_*``, and the OTA's input-referred noise
   * - ``int_noise`` (``.noise`` across Cs in phase 1)
     - the sampled noise of each switched network
   * - ``ota_loop`` (AC loop gain)
     - the crossover of each phase-2 loop, for the noise bandwidth
   * - ``comparator`` (offset search)
     - ``comp_offset_mv``

The noise parameters are per-cycle values of white noise, so the in-band part at
integrator 1's input is noise1_uv / sqrt(128). They are an estimate, because
ngspice has no periodic noise analysis. Each integrator's input-referred noise
per cycle adds three powers:

.. math::

   e^2 = 2\,v_{Cs}^2 + \mathrm{OSR}\,v_{band}^2 + \frac{\pi}{2}\,f_c\,S_w

Here v_Cs is the noise across Cs sampled in phase 1, taken twice because the
reference and top-plate switches sample it again in phase 2. v_band is the OTA's
input-referred noise from 15 Hz to 4 kHz (mostly flicker noise), spread over the
Nyquist band so that its in-band share is kept. S_w is the OTA's input-referred
density at 1 MHz and f_c the phase-2 loop crossover, so the last term is the
white noise that the settled output holds. The OTA noise is taken in open loop
at the input that balances the output. A closed-loop ``.noise`` with a DC path
of 1 GOhm read several times more in band, because the top-plate switches'
junction and gate currents then see 1 GOhm where the switched Cs is about
1.3 MOhm.

The bench ``agree`` does the same at typical and then runs a fresh use-case-1
transistor record (``benches/uc1.sp``) and the model in density mode, both
counting 256 cycles after 32 at 100 mV.

Running it
----------

.. code-block:: sh

   tclsh scripts/model.tcl -params FILE -folder DIR ?-mode sndr|density? ?-settle N?
       ?-points N? ?-count N? ?-seed N? ?-amplitude M? ?-frequency HZ? ?-dc V?

.. list-table::
   :header-rows: 1

   * - Mode
     - Input
     - Record
     - Figures
   * - ``sndr`` (default)
     - sine of amplitude 0.5 Vref (-6.02 dBFS), 1 kHz, plus ``-dc`` (0)
     - 256 settling cycles, then 65536 points
     - ``sndr_db``, ``signal_dbfs``, ``x1_peak``, ``x2_peak``
   * - ``density``
     - DC of ``-dc`` V (0.1)
     - 32 settling cycles, then 256 counted
     - ``ones``, ``ones_density``, ``x1_peak``, ``x2_peak``

The seed defaults to 1. The peaks are the largest |x1| and |x2| in volts over all
cycles, settling included. The runner compiles the model into the folder, writes
the stream there (``bits.txt``, one bit a line) with the model's log, and exits
non-zero when the compile, the run or the measurement fails. ``scripts/sndr.py``
takes the 4 kHz band with a Hann window and a coherent tone. Its docstring gives
the bin rules.

One run of 65536 points took 4.5 s of CPU on one thread, of which 3.2 s is the
model in ``vvp``.

Figures
-------

Ideal parameters (``tests/cases/model/ideal.txt``: gain 0.5, no charge
sharing, 160 dB OTAs, no noise, no offset), from the model, as run by
``tests/test_model.tcl``:

.. list-table::
   :header-rows: 1

   * - Input
     - Peak of int1, int2
     - Result
   * - 0.5 Vref (-6.02 dBFS), 1 kHz, 65536 points
     - 0.6846 V (1.369 Vref), 0.5257 V (1.051 Vref)
     - 85.86 dB SQNR at -6.02 dBFS
   * - 100 mV DC
     - 0.300 V, 0.250 V
     - 154 ones of 256
   * - 0 V
     - 0.250 V, 0.250 V
     - 128 ones of 256
   * - -100 mV DC
     - 0.400 V, 0.250 V
     - 102 ones of 256

The int1 peak at 100 mV is 0.60 Vref, where the architecture's table gives 0.80.
The same test runs gave, at -6.02 dBFS and 1 kHz:

* ``low_gain.txt`` (OTA gain 40 dB at rest falling to 22 dB at ±0.75 V, gain
  0.4925, share 0.0152, offset 0.5 mV): 59.2 dB
* ``leaky.txt`` (ideal with both OTAs at 14 dB, a pole of 0.9): 74.0 dB, with the
  signal at -7.7 dBFS
* ideal with noise1_uv = 1000: 66.4 dB, where white noise predicts 66.0 dB
* ideal with noise2_uv = 30000: 67.2 dB, where the shaping above predicts 67.4 dB

The loop's quantization noise is tonal at this input, so the figure moves by
about a decibel with small changes. Runs of the model on ``ideal.txt`` with a
flat OTA gain and with noise1_uv changed gave:

.. list-table::
   :header-rows: 1

   * - Both OTAs, flat
     - SNDR, no noise
     - SNDR, noise1_uv = 180
   * - 160 dB
     - 85.9 dB
     - 79.5 dB
   * - 66 dB
     - 85.2 dB
     - 80.0 dB
   * - 60 dB
     - 85.3 dB
     - 79.8 dB
   * - 54 dB
     - 85.6 dB
     - 79.9 dB

What the model leaves out
-------------------------

* The noise is an estimate from ``.noise``, because ngspice has no periodic noise
  analysis and its devices are silent in transient. The model draws it white and
  normal, so flicker noise counts only through its in-band share.
* The model has no mismatch. Capacitor ratios, OTA offsets and charge injection
  do not vary, and only the comparator has an offset.
* Settling and slewing are not modelled beyond what the fitted gain holds.
* The paper's filtered offset (2 rho) does not enter, because the top-plate
  switches return Cs to VCMI every cycle.
* The reference, the clock and the input are ideal.
