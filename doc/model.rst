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

All voltages are differential, n counts clock cycles and y is +1 or -1. For an
integrator with input u, input-referred noise e and held output x:

.. math::

   k = 1 + a\,(1 + s) \qquad
   \lambda(v) = (1 - p)\,\frac{A_0}{A(v)} \qquad
   g(v) = a\,\frac{1 - k/A(v)}{1 - k/A_0}

.. math::

   \hat{x} = p\,x[n] + a\,(u[n] + e[n] - V_{ref}\,y[n])

.. math::

   x[n+1] = \bigl(1 - \lambda(\hat{x})\bigr)\,x[n] + g(\hat{x})\,(u[n] + e[n] - V_{ref}\,y[n])

Here a is the fitted charge-transfer gain (alpha gamma), p the fitted pole (gamma
eta), s = Cp/Cs, A(v) the OTA's DC gain at differential output v and A0 its gain
at rest. Equations (12) to (14) give, to first order in 1/A, a gain of
(Cs/Ci)(1 - k/A) and a leak proportional to 1/A, so the fitted values at rest are
scaled by the gain at the output. The OTA gain settles the step, so it is read at
the output that the step reaches: x-hat is the step taken with the gain at rest,
and A is read there once. A(v) is linear in dB between the table's points and is
held at the end points beyond ±0.75 V.

The two integrators and the quantizer are connected as in the circuit:

* integrator 1 takes the input, u = vin[n], with noise e1 of rms ``noise1_uv``
* integrator 2 takes integrator 1's held output, u = x1[n] (delaying), with noise
  e2 of rms ``noise2_uv``
* y[n] = +1 when x2[n] > ``comp_offset_mv``, else -1, and both integrators
  subtract Vref y[n]

With ideal parameters this is the loop with noise transfer (1 - z^-1)^2 and signal
transfer z^-2. We checked the arrangement against an independent numpy loop in the
same order: the bit streams were equal over 65792 cycles at -6 dBFS, and the
figures below equal those that set the architecture's swing and step budgets.

The input of cycle n is vin[n] = dc + m Vref sin(2 pi f n / fs), with fs =
1.024 MHz and m the amplitude over Vref. The noise is drawn from one seeded
normal generator, e1 before e2 in every cycle, so two runs with the same files and
seed give the same stream.

Parameter file
--------------

The file holds one ``name = value`` a line, ``#`` starts a comment and blank lines
are allowed. Every name below is required once. A missing, repeated or unknown
name, a value that is not a finite number, or a value outside its range (a gain
outside 0 to 1, a pole outside 0 to 1, an OTA gain of 2 k or less, a leak of 1
or more anywhere in the table) stops the model
with a message naming the parameter and a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - Meaning
   * - ``vref``
     - bench reference (VREFP - VREFN)
     - differential reference and full scale, V
   * - ``int1_gain``, ``int1_pole``
     - ``int1_gain``, fitted by ``scripts/leaky_fit.py``
     - alpha gamma and gamma eta of integrator 1 at rest
   * - ``int1_share``
     - ``int1_cap``
     - Cp/Cs of integrator 1, which enters k only
   * - ``int1_a_db_0``, ``int1_a_db_p100`` to ``int1_a_db_p750``, ``int1_a_db_m100`` to ``int1_a_db_m750``
     - DC sweep of the OTA in integrator 1's operating point
     - OTA DC gain in dB at rest and at ±0.10, 0.20, 0.30, 0.40, 0.45, 0.50, 0.55,
       0.60, 0.65, 0.70 and 0.75 V differential output
   * - ``int2_gain``, ``int2_pole``, ``int2_share``, ``int2_a_db_*``
     - the same measurements on integrator 2
     - the same for integrator 2
   * - ``comp_offset_mv``
     - comparator
     - comparator input offset, mV
   * - ``noise1_uv``, ``noise2_uv``
     - ``.noise`` of each integrator
     - input-referred rms noise per cycle at the integrator's input, µV

The model and agree benches are to write this file from transistor simulations at
the row's corner. They are not built yet, so every run in this note used the
hand-written files in ``tests/cases/model``.

Note that the noise parameters are per-cycle values of white noise. At
integrator 1's input the in-band part is noise1_uv / sqrt(128), because the signal
transfer is z^-2. Integrator 2's noise reaches the output through
2 z^-1 (1 - z^-1). An in-band figure from ``.noise`` must therefore be multiplied
by sqrt(128) (11.3) before it goes into the file, for example 15.9 µV of in-band
kT/C noise becomes 180 µV per cycle.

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

Ideal parameters (``tests/cases/model/ideal.txt``: gain 0.5, pole 1, no charge
sharing, 160 dB OTAs, no noise, no offset), from the model, as run by
``tests/test_model.tcl``:

.. list-table::
   :header-rows: 1

   * - Input
     - Peak of int1, int2
     - Result
   * - 0.5 Vref (-6.02 dBFS), 1 kHz, 65536 points
     - 0.6846 V (1.369 Vref), 0.5257 V (1.051 Vref)
     - 85.54 dB SQNR at -6.02 dBFS
   * - 100 mV DC
     - 0.300 V, 0.250 V
     - 154 ones of 256
   * - 0 V
     - 0.250 V, 0.250 V
     - 128 ones of 256
   * - -100 mV DC
     - 0.400 V, 0.250 V
     - 102 ones of 256

The same test runs gave, at -6.02 dBFS and 1 kHz:

* ``low_gain.txt`` (OTA gain 40 dB at rest falling to 22 dB at ±0.75 V, gain
  0.4925, pole 0.995, offset 0.5 mV): 56.1 dB
* ``leaky.txt`` (ideal with both poles at 0.9): 55.0 dB
* ideal with noise1_uv = 1000: 66.4 dB, where white noise predicts 66.0 dB
* ideal with noise2_uv = 30000: 67.1 dB, where the shaping above predicts 67.4 dB

The loop's quantization noise is tonal at this input, so the figure moves by
several dB with small changes. Runs of the model on ``ideal.txt`` with both poles
changed and with noise1_uv changed gave:

.. list-table::
   :header-rows: 1

   * - Both poles
     - SNDR, no noise
     - SNDR, noise1_uv = 180
   * - 1
     - 85.5 dB
     - 79.4 dB
   * - 0.999
     - 87.7 dB
     - 80.1 dB
   * - 0.99
     - 79.1 dB
     - 79.3 dB
   * - 0.98
     - 85.8 dB
     - 76.6 dB

What the model leaves out
-------------------------

* The noise is an estimate from ``.noise``, because ngspice has no periodic noise
  analysis and its devices are silent in transient. The model draws it white and
  normal, so flicker noise counts only through its in-band share.
* The model has no mismatch. Capacitor ratios, OTA offsets and charge injection
  do not vary, and only the comparator has an offset.
* Settling and slewing are not modelled beyond what the fitted gain and pole hold.
* The paper's filtered offset (2 rho) does not enter, because the top-plate
  switches return Cs to VCMI every cycle.
* The reference, the clock and the input are ideal.
