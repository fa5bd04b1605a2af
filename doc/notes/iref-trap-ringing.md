# IREF reading rings under trap

In the bias testbench the current through the 0 V ammeter in series with the IREF diode alternated by up to ±6 % from one time step to the next, while every node voltage stayed flat to a microvolt. This is trapezoidal ringing of the diode's charge currents. It never decays, so the start-up time came out as the whole run (690 ns) at some corners. The mean over 600 to 650 ns was still right and matched a gear run.

The start-up measure now uses the integrated charge. IREF is averaged over windows of ten time steps, and the start-up time is the end of the last window whose mean lies outside 5 % of the final value. The run also steps at 0.2 ns at most.
