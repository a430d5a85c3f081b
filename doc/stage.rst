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

Gate drive of one leg
---------------------

The cell ``half_bridge`` holds one leg: its gate drive and one ``switch_leg``.

======  ==========  ===========================================
port    direction   function
======  ==========  ===========================================
IN      input       PWM of the leg on the logic rail
OUT     output      leg output to the filter
VDD     supply      logic rail, 1.8 V
PVDD    supply      3.3 V bridge supply
VSS     ground      the one ground of the leg
======  ==========  ===========================================

The signal passes through five cells, each with its own schematic, symbol and
layout cell. ``bridgesizer/gatedrive.py`` holds their connections, and the
sizing's ``gate_drive`` section their sizes, so the schematic and the layout
are drawn from one description.

===============  =====================================================================
cell             contents
===============  =====================================================================
input_inverters  two inverters of nfet_01v8 and pfet_01v8 on VDD, giving INN and INP
level_shifter    cross-coupled g5v0d10v5 pfet latch, g5v0d10v5 pull-downs driven by
                 INP and INN, and a buffer that gives S in the sense of IN
non_overlap      NAND (NH, low turns the high side on) and NOR (NL, high turns the low
                 side on), each fed back through a sense inverter and a timing element
taper_high       six inverters from NH to GH
taper_low        six inverters from NL to GL
===============  =====================================================================

Every device that PVDD can reach is a g5v0d10v5 device with L of at least
0.5 um, and the thin-oxide devices see only VDD.

Level shifter
   The pull-downs are sized to overpower the latch at the lowest logic rail
   less 0.1 V (1.52 V), at the slow process and at -40 C and 125 C. Each
   pull-down carries ``shifter_drive_ratio`` times the current of the latch
   pfet that holds against it, with the other latch pfet at its threshold.
   The sizing predicts the lowest rail at which the latch still flips.

Non-overlap generator
   Each feedback path holds a set and reset timing element. The element of the
   high side takes XH (high while the high side is on) and gives FL, which
   blocks the NOR while high. When XH rises, a strong nfet pulls the timing node
   TH to VSS at once, so FL rises without delay. When XH falls, a long weak pfet
   charges TH and its capacitor, so FL falls only after the designed delay
   however short the on-time was. The element of the low side is the mirror
   image (XL, TL and FH). Each timing capacitor is a gate on its node with its
   channel on the far rail, so that it stays in inversion over the whole ramp
   and the delay follows the release current alone. The element is
   non-inverting from input to output, so the planted fault that makes the
   feedback read the element's input net removes the delay and keeps the sense.
   The OR of a gate's output and its own delayed copy is not acceptable,
   because an on-time shorter than the delay never reaches the delayed copy and
   the dead time again falls to about 0.2 ns.

   The sizing sets each timing capacitor so that the predicted dead time of its
   edge is centred, fastest corner against slowest, on the geometric mean of
   the 2.5 to 6 ns design window (``[gate_drive]`` in the design file). The
   delay includes the sense inverter and the gate that combines block and
   release.

Tapers
   Both tapers have the stage count of the hearing-aid paper's eqs. 4.10 to
   4.15, rounded to the even count that keeps GH and GL in the sense of the
   NAND and NOR outputs. Each stage's input capacitance is split into a pfet
   and an nfet at ``taper_pn_ratio``. The last stage of each taper is placed
   beside the gate bus that it drives.

Layout
   The logic corner (input inverters, level shifter and non-overlap generator)
   lies inside a closed p+ guard ring to VSS and an n-well ring to PVDD, and
   the tapers and the switches lie outside both. ``make check-rings KIT=sky130``
   runs the guard-ring check, which passes only where a closed, contacted p+
   tap loop and a closed n-well loop with its n+ tap surround every
   ``level_shifter`` instance and no switch lies inside either.

Benches of one leg
   The dead-time and duty rows run on the extracted ``half_bridge`` with the
   paper's half-circuit load (144 uH, 281 nF and 16 ohm), whose RH and CH return
   to an ideal PVDD/2 source, not to ground. With complementary drive the
   middle of the load sits at PVDD/2. Returned to ground, the leg would source
   current at every duty and never sink it, so the dead time would always
   shorten the output pulse and the duty error would read low. With the
   correct return the dead time adds in full to the duty error at 10% duty.

   Each deck finds the path resistance and the switch thresholds at the corner
   from operating points and a replica of one finger of each switch, computes
   the half-circuit's periodic state in its control script, and runs edge
   windows. In a window the inductor is an ideal current source at its
   periodic-state value for that edge, and the transient starts from a normal
   operating point with the input at its state before the edge. The waveforms
   are written to the run's folder, and ``python3 -m bridgesizer.edges`` reads
   them and prints the figures. A window in which a gate never crosses its
   threshold fails the run and never reads as zero.

   =====  ============================================================  ===========================
   bench  windows                                                       figures
   =====  ============================================================  ===========================
   dead   rising and falling edge at 50% duty, and high and low input   dead_time_ns (each handover)
          pulses of d + 0.5 ns and 2d - 0.5 ns
   duty   rising and falling edge at the duty of the run                duty_error_pct, tpd_rise_ns,
                                                                        tpd_fall_ns
   =====  ============================================================  ===========================

   The dead time runs from the outgoing switch's gate past its threshold to the
   incoming switch's gate past its threshold, and a pulse prints a dead time
   only where both gates cross. The duty error is the difference of the
   falling and rising delays from IN at VDD/2 to OUT at PVDD/2, over the
   period. The full form of the pulse sweep, 0 to 20 ns in steps of 0.5 ns,
   is the same deck with the whole list (benches/sky130/dead_full.sp) and runs
   outside CI.

Blocks not built yet
--------------------

The rules below bind the blocks when they are built. Each one answers a case of
the second review of the plan (see the design review), and the case stays on
the pending list until a bench shows it closed.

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

Whole-block duty check
   One duty run at 10% duty at ss_hot on the whole block is checked against the
   ``half_bridge`` run, within 0.05 percentage points.
