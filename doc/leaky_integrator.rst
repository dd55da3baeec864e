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
(alpha gamma), ``pole`` (gamma eta), ``leak_ppm`` and the fitted offset. An AC
analysis of three static copies of int1_sc at the same corner gives Cs and Cp,
and so ``share`` = Cp/Cs.

Side by side at typical
-----------------------

See the table in the README, which names the runs.
