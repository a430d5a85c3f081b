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
array of sky130_fd_pr__nfet_g5v0d10v5, both at L = 0.5 um, with
Wn/Wp = sqrt(rho_n/rho_p) at the worst fitted corner. ``bridgesizer size``
derives the width from the design file. The path row asks for the kit's wired
target (1.40 ohm on SKY130) less its wiring allowance at the worst corner (0.35
ohm), so at least 1.05 ohm of devices per conducting path. The efficiency row
asks for the widths at which the predicted loss (conduction through the
devices and the allowance, gate charge of the switches and tapers, drain
capacitance) meets the design's efficiency target at its power. The smallest
width in both is taken, and the tool prints which row binds. When the two do
not overlap it stops with an error that names both rows and the best
efficiency, and writes nothing. ``bridgesizer sweep`` prints the trade of area
against predicted efficiency and path resistance, with the design's point
marked. ``bridgesizer build`` draws the cell and writes the ledger of its
wiring, from which the extracted path resistance is predicted.

The n-well collector ring to PVDD around the nfet array must be closed and
tapped along every side. ``make check-rings KIT=sky130`` holds the built layout
to that: a closed n-well loop and a closed n+ tap loop around every thick-oxide
nfet array, with no stretch of a side over 1.0 um without a licon cut.

Blocks not built yet
--------------------

The rules below bind the blocks when they are built. Each one answers a case of
the second review of the plan (see the design review), and the case stays on
the pending list until a bench shows it closed.

Non-overlap generator
   Each feedback path holds a set and reset timing element. When a side turns
   on, the element's timing node is reset at once through a strong device, so
   the other gate is blocked without delay. The release is a timed ramp that
   starts when the side turns off, so it lasts at least the designed delay
   however short the on-time was. The OR of a gate's output and its own delayed
   copy is not acceptable, because an on-time shorter than the delay never
   reaches the delayed copy and the dead time again falls to about 0.2 ns. The
   element is non-inverting from input to output, so the planted fault that
   makes the feedback read the element's input net removes the delay and keeps
   the sense. The delay predicted in sizing step 5 includes the gate that
   combines block and release. With symmetric delays an input pulse between one
   and two delay-cell delays long ends while the far gate's feedback still
   reports the old state, so both gates move together.

   The dead-time bench adds one pulse train per run, with high and low pulses
   from 0 to 20 ns in steps of 0.5 ns, started from the periodic state of the
   train's mean duty. It prints a dead time only where both gates cross their
   thresholds, and must show at least 1 ns at widths of d + 0.5 ns and
   2d - 0.5 ns, where d is the designed delay.

Rail monitor
   The monitor's force enters ahead of the non-overlap generator, on the
   shifted input, so that a trip during switching still passes through the
   interlock. Its trip and release points, over corners, both temperature ends
   and mismatch, must lie above the lowest logic rail at which the level shifter
   still flips and below the lowest specified logic rail less the largest ripple
   that the jitter bench prints at ss_hot. The level shifter is therefore sized
   in step 6 to flip at the monitor's lowest trip point less 100 mV, at ss and at
   -40 C and 125 C, rather than only at the lowest specified rail. A monitor that
   trips below the shifter's lowest working rail lets the latches hold a leg
   high while the rail decays, which leaves about 3.15 V across the earpiece.

   The window is checked on the gate-drive cells alone, where a slow ramp is
   cheap. A bench ramps the logic rail up and down and prints, for each corner,
   temperature and mismatch sample, the rail at which the shifter last follows
   its input and the monitor's trip rail. The whole-block sequence bench keeps
   its three cases, and one whole-block ramp at 50% duty, where normal switching
   leaves 0 V across the load, runs at ss_hot outside CI.

Half-bridge benches
   Where a one-leg row runs on the extracted ``half_bridge`` with the paper's
   half-circuit load, RH and CH return to an ideal PVDD/2 source, not to ground,
   and the periodic starting state is computed for that load. With complementary
   drive the middle of the load sits at PVDD/2. Returned to ground, the leg
   sources current at every duty and never sinks it, so the dead time always
   shortens the output pulse and the duty error reads low. With the correct
   return the dead time adds in full to the duty error at 10% duty, so sizing
   step 6 holds the drivers' rise and fall asymmetry plus the largest predicted
   dead time under 8 ns (the 0.2% target at 250 kHz) at every corner. One
   whole-block duty run at 10% duty at ss_hot is checked against the
   ``half_bridge`` run, within 0.05 percentage points.
