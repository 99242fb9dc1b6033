Driver model
============

Our delay calculator replaces the cell by a Thevenin source: a ramp from the start time t0 lasting T, behind a resistance R. We fit the source to the arc's NLDM delay and slew tables at two loads, the effective load Ceff and C1 + C2, find its waveform on the pi load (C2 at the driver pin, Rpi, C1 behind it, in OpenSTA's ConcretePi order) in closed form, and carry that waveform through the net's RC tree to every receiving pin. The driver-pin delay becomes the SDF's IOPATH, each load's arrival less that delay its INTERCONNECT, and the slews at the driver and load pins go to OpenSTA by ``set_assigned_transition``. ``keffaudit/driver.py`` holds the model, and ``python -m keffaudit gate`` holds OpenSTA timing its SDF to 10% of ngspice. The single-Ceff lookup of the design note Effective capacitance stays an audited method beside it.

Every waveform below is written as the share x of the swing that the edge has covered, from 0 to 1, for a rise and a fall alike. A fall's thresholds are mirrored: its delay threshold share is 1 − output_threshold_pct_fall/100, and its slew runs from share 1 − slew_upper to 1 − slew_lower. The table's slew times the header's slew derate is the time between the two slew thresholds. Times are in the library's time unit, capacitances in its capacitance unit and resistances in their quotient, so R times C is a time.

The source into a lumped load
-----------------------------

A ramp of duration T through a time constant tau = R C gives (Subramanian, First Order Systems, section 22, the same response that the design note Effective capacitance uses)::

    x(t) = (t - tau (1 - exp(-t/tau))) / T                    for 0 <= t <= T
    x(t) = 1 - (tau/T) (exp(T/tau) - 1) exp(-t/tau)             for t > T

The time at which x reaches a share p has a closed form in both parts. Past the ramp it is a logarithm. On the ramp, with u = t/tau and a = p T/tau, the equation u − 1 + exp(−u) = a is solved by the principal branch of the Lambert W function, u = a + 1 + W0(−exp(−(a + 1))), polished by two Newton steps, with u = sqrt(2a) for a below 1e-6. ``ramp_rc_time`` returns that time, and a test puts it back into x(t) for six pairs of T and tau, steps and pure ramps among them.

A ramp that ends before the output reaches the lower slew threshold gives exactly the step's slew, ln((1 − lower)/(1 − upper)) tau, which is ln 4 tau for thresholds at 20% and 80%. No ramp of non-negative duration gives less (design review W2).

The fit
-------

For one arc, edge and input slew, with Ceff given, the source must give:

========================== ============== ================
equation                   table value    unknown it sets
========================== ============== ================
slew into Ceff             slew(Ceff)     T, for a given R
slew into the second load  slew(C1 + C2)  R
delay into Ceff            delay(Ceff)    t0
========================== ============== ================

The second load is C1 + C2, or Ceff times 1.05 where C1 + C2 lies closer to Ceff than that, so that R stays defined on an unshielded net. The unknowns are nested and each is bracketed:

- T for a given R lies between the end of the flat part (the duration at which the output stands at the lower threshold as the ramp ends, a bracketed root of its own) and slew/(upper − lower), because the output never rises faster than the ramp. Where the slew is at or below the step slew of R Ceff, T is 0.
- R lies between 0, where T is the pure ramp's slew/(upper − lower) and the slew into the second load is the same as into Ceff, below the table's, and the bound slew(Ceff)/(ln 4 Ceff), where T is 0. Where the residual at the bound is still below 0, the two slews ask for a resistance whose step slew into Ceff is above the table's: there is no root, R is set to the bound, T to 0, and the point is flagged (W2). A table whose slew does not grow from Ceff to the second load has no fit at all, and raises an error that names the arc, net, edge, input slew and pi model.
- t0 follows from the delay into Ceff.

Each root is found by Brent's method (``scipy.optimize.brentq``) to 1e-10 of the root for T and the crossing times, 1e-9 for R and 1e-7 for Ceff, so that each outer unknown sees a smooth inner one. Each unknown may take at most 100 steps, and one that does not converge within them raises an error naming the arc, net, edge, input slew and pi model. On the fixed list no point took more than 49 steps.

The effective load
------------------

Ceff is the capacitance that holds the pi's charge at the moment the driver pin crosses the delay threshold, with the source fitted at that same Ceff::

    Ceff = C2 + C1 x1(t_d) / p_d

where p_d is the delay threshold's share, t_d the driver pin's crossing of it and x1 the far node's waveform. The far node lags the driver pin, so the right side lies between C2 and C1 + C2 for every Ceff, and the root is bracketed there. A net with Rpi C1 of 0 is all capacitance, and Ceff is C1 + C2.

The waveform on the pi
----------------------

The source through R into the pi is a second-order system. With the zero tz = Rpi C1 and the two time constants ta and tb from ta + tb = R (C1 + C2) + Rpi C1 and ta tb = R C2 Rpi C1, the driver pin's response to a unit step is::

    s(t) = 1 - A exp(-t/ta) - B exp(-t/tb),   A = (ta - tz)/(ta - tb),   B = (tb - tz)/(tb - ta)

and the far node's is the same with tz = 0. The response to the ramp is the difference of two integrated steps, r(t − t0) − r(t − t0 − T), over T, with r(t) = t − A ta (1 − exp(−t/ta)) − B tb (1 − exp(−t/tb)). The smaller time constant is taken from the product, so a C2 of 1 fF behind 1.6 kohm keeps its digits. The driver delay and slew are the crossings of this waveform at the header's thresholds, found by a bracketed root; the slew is divided by the derate.

A test integrates the same two-node circuit numerically (scipy's Radau method to 1e-10) for a ramp, a step and a lightly shielded pi, and the three threshold crossings agree with the closed form to 1e-5.

The arrival at each load
------------------------

With the driver pin as an ideal source u(t), the tree's node voltages v obey C v' = −G v + g u, where C holds each node's wire and per-edge pin capacitance and G the conductances of the merged tree. Nodes without capacitance are eliminated from G first (their voltage follows from their neighbours'). Writing v = u + e, the error obeys C e' = −G e − C 1 u'. With Q and lambda the eigenvectors and eigenvalues of the symmetric C^(−1/2) G C^(−1/2), each mode w_k = (Q^T C^(1/2) e)_k follows::

    w_k' = -lambda_k w_k - b_k u'(t),    b = Q^T C^(1/2) 1

The driver pin's slope u' is a sum of exponentials (and, for a step source into C2 = 0, a jump), so each mode is a convolution of exponentials with exponentials, in closed form: the integral from 0 to t of exp(−lambda (t − s)) exp(−mu s) ds is ``t exp(-min(lambda, mu) t) (1 - exp(-|lambda - mu| t)) / (|lambda - mu| t)``, which stays finite where lambda and mu meet. The load's voltage is u plus its row of C^(−1/2) Q w. This is the exact response of the linear tree to our driver waveform, all its poles included, so it carries more than the Elmore delay and more than a two-pole fit. Two tests hold it: on a one-resistor net the pi is exact, and the tree's arrival and slew at the load equal the far node of the closed form to 1e-8; on a branched tree with a node without capacitance, the arrivals equal a numerical integration of the same tree from the same driver waveform to 1e-6.

Worked example
--------------

dfrtp_4 CLK to Q drives the fixed list's net fanout3_s20007, on which OpenSTA's DMP solver fails, at the input slew 0.0531329 ns with a rising output. Our Liberty gives the pi C2 = 0.9476 fF, Rpi = 1.6239 kohm and C1 = 118.72 fF, so C1 + C2 = 119.67 fF. The solve ends at Ceff = 29.41 fF after at most 17 steps of any unknown. Our tables give:

==================== ========== ==========
load                 delay      slew
==================== ========== ==========
Ceff, 29.41 fF       0.31864 ns 0.10183 ns
C1 + C2, 119.67 fF   0.49280 ns 0.33027 ns
==================== ========== ==========

The slews set R = 1.9902 kohm and T = 0.12021 ns (below the bound 2.4975 kohm, so not flagged), and the delay sets t0 = 0.20900 ns. On the pi the time constants are 0.43011 and 0.00085 ns. The driver pin crosses 50% at 0.32619 ns with a slew of 0.44781 ns, and the three loads cross at 0.56103, 0.55644 and 0.58759 ns, against 0.54343, 0.53908 and 0.56991 ns in the audit's ngspice ground truth (+3.2%, +3.2%, +3.1%). The single-Ceff lookup gives 0.29504 ns at its Ceff of 18.17 fF, and with the Elmore delays 0.48001, 0.47543 and 0.50575 ns at the loads (−11.7%, −11.8%, −11.3%).

The same source into a lumped C1 + C2 gives a delay 11.4% below the table's there, and its slew exactly (see Limits).

As a second simulation, ``tests/test_driver.py`` drives this pi subcircuit in ngspice (``tests/cases/decks/thevenin_pi.sp``) from the same ramp behind the same resistance, with a 0.1 ps step. It gives 0.32619 ns and 0.44781 ns, within 0.01% of the closed form and inside the test's 0.5%. The same deck with C1 and C2 swapped gives 0.43670 ns, 34% away.

How the equations were chosen
-----------------------------

Three unknowns cannot meet four table values, so one of delay and slew at one of the two loads is left free. Where the three chosen have no root, R sits at an end of its bracket and t0 comes from the delay at the load named. We compared five choices with a prototype of the same equations, outside the project, on the fixed list's 532 receiving pins against the audit's ground truth (2026-12-21, our Liberty of the CI sample):

======================================================= ============= ============= ============== ==================
fitted exactly                                          pins past 10% worst arrival flagged points delay into C1 + C2
======================================================= ============= ============= ============== ==================
delay and slew at Ceff, slew at C1 + C2 (taken)         0             +8.34%        0 of 224       up to 18.2% low
delay and slew at Ceff, delay at C1 + C2                43            +23.1%        202            not recorded
slews at both, delay at C1 + C2                         155           not recorded  0              exact
delay at Ceff, delay and slew at C1 + C2, t0 at Ceff    0             not recorded  224 (no root)  up to 25% low
delay at Ceff, delay and slew at C1 + C2, t0 at C1 + C2 160           not recorded  224 (no root)  exact
======================================================= ============= ============= ============== ==================

The fixed list therefore chose the equations, and it is not unseen for this choice. The draw of seeds 30001 to 30008 at the kit's second and fifth input slews (``make driver-draw``) was run after the choice and was not used for it: there the model's worst arrival error is +5.78% and no pin is past 10% (README, section Driver model and the timed-path gate).

Limits
------

- **The fit into C1 + C2.** The specification's plan asks that the source into a lumped C1 + C2 reproduce the table there within 2%. The taken equations reproduce the slew exactly but not the delay: in the run of ``python -m keffaudit gate`` recorded in the README, 204 of 224 points of the fixed list miss 2%, worst 18.2% low (dlclkp_4 into fanout3_s20003, fall, 0.0531329 ns). Our tables grow in delay faster than a ramp through one resistance allows at the slew they grow by, as a saturated output stage does. The two choices that meet the 2% put 155 and 160 of 532 arrivals past 10% (table above). The miss stands on the pending list as ``unbuilt:driver:total_fit``, and the gate reports it as ``total_fit_misses``.
- **The driver-pin slew.** On shielded nets the model's driver-pin slew runs long, up to +111% on the fixed list (dlclkp_4 into fanout3_s20007, fall), because after the fast early part the pin follows the slow charging of C1 through a linear R where the transistor's output is stiffer. The arrivals at the loads, which the gate judges, stay within 8.34%. The slews set at the loads do not move the arrivals of these path designs, whose receiving pins are path ends.
- **The bias.** The model's arrivals lie above ngspice's in median (+2.2% on the fixed list), where OpenSTA's dmp_ceff_elmore centres on 0 where its solver converges.

Sources
-------

Read for this note:

- OpenSTA delay calculation, DmpCeff: the file's header comment, which names the method after Dartu, Menezes and Pileggi, "Performance Computation for Precharacterized CMOS Gates with RC Loads" (IEEE Transactions on Computer-Aided Design, May 1996), and the definition of gateModelRd in a public copy of that file, which takes the resistance from the delay table's slope between C1 + C2 and 1 fF more, times −ln of the output threshold. OpenSTA then solves t0, T and one Ceff together by Newton's method. The paper was not available here and was not read, so no section of it is cited; our fit and our effective load differ from OpenSTA's as described above.
- M. Subramanian, First Order Systems, section 22, Response of First Order System to Ramp Input.
- V. G. Kurbatov and M. N. Oreshina, "Interconnect Macromodelling and Approximation of Matrix Exponent" (Analog Integrated Circuits and Signal Processing, 2004), the abstract and the opening of the introduction: an RC interconnect is a system of differential equations with positive definite matrices whose impulse response is a matrix exponential. Our modes are that exponential in the eigenvectors of the symmetric form.
- SciPy's reference for ``scipy.optimize.brentq`` and ``scipy.special.lambertw``.
