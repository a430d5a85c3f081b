The output stage
================

Each leg of the bridge is one half-bridge, and the two legs are identical and
placed mirrored. The logic-rail PWM of a leg passes through two input
inverters, is lifted to PVDD by a level shifter, and drives a cross-coupled NAND
and NOR (the non-overlap generator). The NAND drives the high-side pfet and the
NOR the low-side nfet, each through a tapered inverter chain. A rail monitor in
the PVDD domain forces both legs to idle (low sides on) while the logic rail is
absent.

Power switches
--------------

The switches of one leg form the cell ``switch_leg``.

======  ==========  ===========================================
port    direction   function
======  ==========  ===========================================
GH      input       high-side gate, low turns the pfet on
GL      input       low-side gate, high turns the nfet on
OUT     output      leg output to the filter
PVDD    supply      3.3 V bridge supply and pfet body
VSS     ground      power return and nfet body
======  ==========  ===========================================

The high side is an array of sky130_fd_pr__pfet_g5v0d10v5 and the low side an
array of sky130_fd_pr__nfet_g5v0d10v5, both at L = 0.5 um. The widths are sized
for 1.05 ohm of devices per conducting path at the worst fitted corner, with
Wn/Wp = sqrt(rho_n/rho_p), so that the wiring, scaled to its worst sheet
resistance and temperature, still leaves the path under the specification's
1.5 ohm. ``bridgesizer size`` writes the widths, the finger width and the finger
count, and ``bridgesizer build`` draws the cell.

Blocks not built yet
--------------------

The rules below bind the blocks when they are built. Each one answers a case of
the second review of the plan (see the design review), and the case stays on
the pending list until a bench shows it closed.

Non-overlap generator
   Each feedback delay is one-sided. When a side turns on, the other gate is
   blocked at once, and only the release after a side turns off passes
   through the delay cell. With symmetric delays an input pulse between one and
   two delay-cell delays long ends while the far gate's feedback still reports
   the old state, so both gates move together and the dead time falls to about
   0 ns. The dead-time bench must include a sweep of the input pulse width from
   0 to 20 ns in addition to the 50% duty run.

Rail monitor
   The trip point, over corners and mismatch, must lie above the lowest logic
   rail at which the level shifter still flips and below the lowest specified
   logic rail less its ripple. A monitor that trips below the shifter's lowest
   working rail lets the latches hold a leg high while the rail decays, which
   leaves about 3.15 V across the earpiece. The sequence bench must include slow
   ramps of the logic rail, up and down, in addition to the steps.

Half-bridge benches
   Where a one-leg row runs on the extracted ``half_bridge`` with the paper's
   half-circuit load, RH and CH return to an ideal PVDD/2 source, not to ground,
   and the periodic starting state is computed for that load. With complementary
   drive the middle of the load sits at PVDD/2. Returned to ground, the leg
   sources current at every duty and never sinks it, so the dead time always
   shortens the output pulse and the duty error reads low. One duty point is
   checked against the whole bridge.
