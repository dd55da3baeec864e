Leaky integrator
================

Each integrator is described by the linear model of Morizio et al., "14-bit
2.2-MS/s Sigma-Delta ADC's" (IEEE Journal of Solid-State Circuits, 2000),
Section III. We write it per clock cycle for one half circuit, sampled at the rising
edge of DCLK (the start of phase 2), where the output holds its value:

.. math::

   x[n+1] = \gamma \eta \, x[n] + \alpha \gamma \, (v_{in}[n] - v_{ref}[n])

Charge conservation at the summing node, with the OTA's DC gain A, gives the
paper's equations (12) to (15) in our names:

.. math::

   \alpha = \frac{C_s}{C_i}\,\frac{A}{1+A} \qquad
   \gamma = \left(1 + \frac{C_s + C_p + C_g}{C_i (1+A)}\right)^{-1} \qquad
   \eta = 1 + \frac{C_g}{C_i (1+A)} \qquad
   \rho = \alpha \left(1 + \frac{C_p}{C_s}\right)

Here Cs is the sampling capacitor, Ci the integrating capacitor, Cp the parasitic on
the top plate of Cs (switch junctions and wiring) and Cg the OTA input capacitance
with the summing-node wiring. The charge-transfer gain of the row ``int1_gain`` is
the product alpha gamma, and the pole of the recursion is gamma eta, so the leak is
1 - gamma eta. The paper's ``2 rho`` term is a filtered offset set by the top-plate
parasitic. We print rho from the measured top-plate parasitic for comparison, but it
does not enter the recursion above, because our top-plate switches return Cs to
VCMI every cycle.

How the bench measures them
---------------------------

``int1_gain`` runs integrator 1 in its loop position (bias, clock generator, the
whole of integrator 2 as load) with a fixed decision pattern 1 0 1 1 0 and a
0.1 V input, and ``scripts/leaky_fit.py`` fits the recursion above to the
differential state at each DCLK edge by least squares. It prints ``gain``
(alpha gamma), ``pole`` (gamma eta), ``leak_ppm``, the fitted offset and the
gain's standard error from the residual. The
bench ``int_cap`` gives Cs and Cp, and so ``share1`` = Cp/Cs, from an AC analysis
of three static copies of int1 at the same corner, with their outputs held and
their OTAs unbiased (and ``share2`` from three copies of int2). Both benches hold
int1's extracted netlist.

Side by side at typical
-----------------------

Both columns are for integrator 1 at tt, 1.2 V, 27 C, on the schematic with
estimated wire loads and without mismatch, before integrator 1 was drawn and
before its OTA current was raised by a quarter. On the extracted core,
``int_cap`` at tt gives Cs = 758.1 fF and Cp = 11.5 fF (Cp/Cs = 0.0152), and
``int1_gain`` at tt gives a gain of 0.49978 and a pole of 0.99957; the table has
not been redone for it. The simulated column comes from
``signoff sim signoff/emmsd.toml int1_gain --corner tt --at temp=27 --samples 0``,
run with the 46-transistor clock generator (0.49875, 0.99968, 0.017936).
The equation column takes A = 60.9 dB (1111) from
``signoff sim signoff/emmsd.toml ota1_dc --corner tt --at temp=27 --samples 0``,
Cs = 750.0 fF and Cp = 13.5 fF from the capacitance probes of the same
``int1_gain`` run, and Ci = 1501 fF (four 375 fF units and the 1 fF output
coupling drawn in int1_sc). The OTA input capacitance Cg was not measured. It
cancels in the pole to first order, and any value from 0 to 200 fF moves alpha
gamma by less than 0.0001, so the table gives the range.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Equations (12) to (15)
     - Simulated
   * - alpha
     - 0.49955
     - not separable from gamma in a transient
   * - gamma
     - 0.99942 to 0.99954
     - not separable from alpha in a transient
   * - charge-transfer gain, alpha gamma
     - 0.49926 to 0.49932
     - 0.4988
   * - pole, gamma eta
     - 0.99954 (leak 457 ppm)
     - 0.99968 (leak 318 ppm)
   * - Cp/Cs
     - 0.0179 (from the probes)
     - 0.0179
   * - rho, alpha (1 + Cp/Cs)
     - 0.5085
     - 0.5077, from the fitted gain

The fitted gain is 0.1 % below the equations. The equations take the OTA gain at
rest, while in this bench integrator 1 swings up to 0.2 V a side, where the gain
falls: ``ota1_dc`` gives 56.7 dB at ±0.343 V a side against 60.9 dB at rest
(tt, 27 C), and an effective A of about 670 accounts for the whole difference.
That loss is the reason the model takes the gain as a function of output
voltage (doc/model.rst).
