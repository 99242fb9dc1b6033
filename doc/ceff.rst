Effective capacitance
=====================

A cell characterised into a lumped load sees less than the total capacitance of an RC net, because Rpi hides part of C1 while the output is still switching. We replace the pi load (C2 at the driver, Rpi, C1 behind it, in OpenSTA's ConcretePi order) with one capacitance Ceff that draws the same charge from the cell as the pi does up to a chosen point of the edge, and look the arc's NLDM tables up at Ceff. ``keffaudit/ceff.py`` does this for every delay arc of a Liberty cell that ends at an output, for each output edge, committed net and input slew. This single-Ceff lookup is one of the audited methods; our own delay calculator, which writes our SDF, is the source of the design note Driver model.

Driver model
------------

The cell output is taken as a saturated ramp from 0 to the full swing in a time T. T comes from the arc's transition table at the current Ceff, converted from the table's measured slew to the full swing with the header's slew thresholds and slew derate::

    T = slew_table(input slew, Ceff) * slew_derate_from_library / (upper - lower)

With the kit's 20% and 80% slew thresholds and a derate of 1, T is the table slew divided by 0.6. A rising output uses cell_rise and rise_transition, a falling output cell_fall and fall_transition, and the thresholds of that edge.

Charge of the pi under a ramp
-----------------------------

Let the ramp have slope k (volts per unit time) and write tau = Rpi * C1. The driver node follows the ramp, so C2 holds k * t. The far node is a first-order RC lag of a ramp, whose response is the textbook one (Subramanian, First Order Systems, section 22, Response of First Order System to Ramp Input)::

    v1(t) = k * (t - tau * (1 - exp(-t / tau)))        for t <= T

The charge drawn from the source up to a time t inside the ramp is therefore::

    Q_pi(t) = C2 * k * t + C1 * k * (t - tau * (1 - exp(-t / tau)))

Past T the driver node stays at the swing and C1 charges with the same time constant from v1(T). ``pi_charge`` holds both parts, and a test integrates the RC equation numerically against it.

Matching
--------

A capacitance Ceff driven by the same ramp draws Ceff * k * t. Setting the two equal at a match time t, the slope cancels::

    Ceff = C2 + C1 * (1 - (tau / t) * (1 - exp(-t / tau)))

For delay the match time is the ramp's crossing of the output delay threshold (50% of T in the kit). Slew gets its own Ceff, matched at the last slew threshold that the edge passes, which is 80% of the swing for a rise and for a fall alike. Both match times lie inside the ramp, so the closed form above applies without saturation. For x = t / tau below 1e-4 the bracket loses its digits, and its series x/2 - x^2/6 + x^3/24 is used there.

The right-hand side lies between C2 (tau much larger than t) and C1 + C2 (tau much smaller than t) for every T, while T grows with Ceff through the table. The residual ``Ceff(T(C)) - C`` is therefore at least 0 at C2 and at most 0 at C1 + C2, so the root is bracketed there and found by bisection. We stop when the bracket is within 0.1% of its midpoint and raise an error that names the library, arc, net, edge and input slew if 40 steps do not get there. A net with Rpi or C1 of zero is all capacitance and needs no iteration. Every table lookup in the iteration and in the results is bilinear with linear extrapolation from the last interval, and any lookup outside the indices sets the row's extrapolation flag.

Worked example
--------------

The committed net line1_s1 (dfxtp_1 driving one dlxtp_1 D pin) reduces for a rising output to C2 = 0.4865 fF, Rpi = 948.93 ohm and C1 = 39.908 fF, so tau = 37.870 ps. For the kit's dfxtp_1 CLK to Q at an input slew of 0.01 ns, the iteration settles at a rise_transition of 0.33144 ns, so T = 0.55240 ns and the delay match time is 0.27620 ns. Then x = 7.2933 and the share of C1 seen is 1 - (1 - exp(-7.2933)) / 7.2933 = 0.86298, which gives Ceff = 0.4865 + 39.908 * 0.86298 = 34.927 fF. ``solve`` returns 34.929 fF after 11 steps, 0.006% from the hand value and inside its 0.1% stop.

As a second method, ``tests/test_ceff_charge.py`` drives the pi subcircuit of that net in ngspice with an ideal ramp of the same T and integrates the source current up to the match time. The run gives 31.434 fC against 31.436 fC from Ceff, 0.006% apart. The same run with C1 and C2 swapped gives 36.355 fC, 13.5% away, so a pi read in the wrong order or a charge off by a factor of 2 cannot pass the 1% check.

OpenSTA beside it
-----------------

``python -m keffaudit ceff`` also reads OpenSTA's own Ceff from ``report_dcalc`` with the dmp_ceff_elmore calculator for the driving arcs of each committed net, and writes it beside ours in ``build/reports/ceff_opensta.csv``. This is a finding and not a gate. OpenSTA's delay calculator (DmpCeff, DmpAlg and DmpPi) models the driver as a Thevenin ramp source behind a resistance taken from the table, solves the ramp start, its duration and one Ceff together so that the output crosses the delay and lower slew thresholds at the table's times, and matches the average current into the pi and into Ceff over the full ramp time. We match charge with an ideal ramp up to one threshold, and keep a second Ceff for slew. In the run of this command on the committed nets, our delay Ceff lay between 0.85 and 0.99 of OpenSTA's on the kit's Liberty.

Sources
-------

Read for this note:

- OpenSTA delay calculation, DmpCeff: the file's header comment, DmpAlg::y0 (output response to a unit ramp into a capacitance, the same function as v1 above with the driver resistance in place of Rpi) and DmpPi::evalDmpEqns with its charge equation. The header cites Dartu, Menezes and Pileggi, "Performance Computation for Precharacterized CMOS Gates with RC Loads" (IEEE Transactions on Computer-Aided Design, May 1996), which was not read.
- M. Subramanian, First Order Systems, section 22, Response of First Order System to Ramp Input.

The idea of an effective capacitance that matches the charge of the RC load up to the 50% point is due to Qian, Pullela and Pillage, "Modeling the 'Effective Capacitance' for the RC Interconnect of CMOS Gates" (IEEE Transactions on Computer-Aided Design, 1994). That paper was not read here, and we do not claim that our pure-ramp form is the one it uses. A public implementation of that method (Rsyn, RCTree, computeEffectiveCapacitanceBasedOnJessica) was read, and it matches charge at the delay point with a waveform that is quadratic and then linear, which reduces to the closed form above when its quadratic part is zero.
