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
IDLE    input       high holds the leg idle (PVDD domain, from the rail monitor)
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
                 INP and INN, and a NOR of the latch node OA and IDLE that gives S in
                 the sense of IN and holds S low while IDLE is high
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
   The sizing predicts the lowest rail at which the latch still flips, with
   the pull-down's square-law current scaled by ``shifter_flip_ratio``, which
   was read once from ngspice at tt 27 C (the latch flipped at 0.93 V there).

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

Rail monitor
------------

The cell ``rail_monitor`` (ports VDD, IDLE, PVDD and VSS) is one per block and
drives the IDLE input of both legs. IDLE is high while the logic rail is absent
or too low for the level shifter, and then S is held low in both legs, so both
low sides are on and both high sides off. The force enters ahead of the
non-overlap generator, so a trip during switching still passes through the
interlock and its dead time.

A long thick-oxide nfet (MNS) with its gate on VDD pulls the node X low against
two long series pfets whose gates are also on VDD. As the rail rises the sense
device strengthens and the load weakens (its source-gate voltage is PVDD less
VDD), so the trip point moves less over the corners than a detector against a
fixed load, and the static current at the nominal rail is about 0.05 uA. While
X is high, a branch of four series pfets (the first switched by XB) adds to the
load, so the release lies above the trip. Two inverters square X into IDLE.
When the rail is absent or PVDD comes up first, X is pulled to PVDD and IDLE
is high whatever state the latches power up in.

The trip and release points must lie above the lowest rail at which the level
shifter's latch still flips and below the lowest corner rail (1.62 V) less the
ripple allowance ``monitor_ripple_v`` (0.15 V), at every process and at -40 C
and 125 C. A monitor that releases below the shifter's lowest working rail lets
a latch that powered up wrong drive a leg high while the rail crosses the gap,
and one that trips below it lets the latches hold a leg high while the rail
decays. ``bridgesizer size`` picks the sense device's L that leaves the largest
least margin to both edges, from square-law currents with the fitted
thresholds and transconductances and two ratios read once from ngspice at tt
27 C (``monitor_current_ratio`` for the sense current, ``monitor_hysteresis_ratio``
for the hysteresis branch). It records the predicted trip, release, shifter
rail and static current at each process and temperature end in
``gate_drive.predicted.rail_monitor``, and stops with an error that names both
edges when no L leaves a window. The level shifter keeps its own rule (four
times the latch current at 1.52 V), so the shifter's lowest working rail is the
lower edge of the window rather than a figure sized to it.

The window is a row of the project's own configuration and is checked on the
extracted ``level_shifter`` and ``rail_monitor`` cells alone, where a slow ramp
is cheap. The monitor bench ramps VDD down and up with the shifter's inputs
toggled at every step, and ``python3 -m bridgesizer.railwindow`` prints the
trip and release points, the shifter's lowest working rail and the two margins
at each corner, at -40 C and 125 C, and for 8 mismatch samples.

Whole block
-----------

The top cell ``hbridge`` holds two ``half_bridge`` cells and the rail monitor.
Leg B is mirrored so that the two switch arrays face each other across 2 um,
and the PVDD and VSS pins sit on short met4 and met5 bars that join the two
legs' switch buses. With the logic corners in the middle instead, every switch
current would cross about 210 um of the legs' met5 strips. IDLE and VDD carry
almost no current, so they run the length of the block to leg B in a channel
below it. The monitor stands above leg A's logic corner.

======  ==========  ===========================================
port    direction   function
======  ==========  ===========================================
INA     input       PWM of leg A on the logic rail
INB     input       PWM of leg B on the logic rail
OUTA    output      leg A output to the filter and load
OUTB    output      leg B output to the filter and load
VDD     supply      logic rail, 1.8 V
PVDD    supply      3.3 V bridge supply
VSS     ground      the one ground of the block
======  ==========  ===========================================

The two grounds of each leg and the monitor's are kept apart in metal and
joined once, at the VSS pin, and every port is labelled on met5. The guard-ring
and collector-ring checks of ``make check-rings KIT=sky130`` run on the whole
block as well as on the cells.

Benches of the whole block
   The ron bench drives INA and INB (one leg high, the other low) and forces
   80 mA through each conducting path in turn, so the path resistance is taken
   with the drivers on. The sequence bench loads each output with 144 uH and
   the two with 140.7 nF and 32 ohm, and runs four cases of the logic rail: a
   2 us ramp up and down while switching at the 100 mW duty, a 100 us ramp with
   the inputs static low and each latch started in its wrong state by
   .nodeset, a collapse within 100 ns while leg A is high, and PVDD ramped up
   with the logic rail absent. Each case prints out_diff_mv. In the two
   switching cases normal operation already puts about 1.79 V across the load,
   so the figure is the DC of the bridge outputs after the rail is gone, and in
   the two static cases it is the largest voltage across the load over the
   case. In the two ramps leg A's level-shifter latch starts in the state of
   a high input and leg B's in that of a low one, so that a latch that stays
   frozen shows across the load, and the post script fails a run whose latches
   did not start so. The PVDD-first case starts with every latch node at 0 V.

Not built yet
-------------

One duty window at 10% at ss_hot on the whole block is to be held against the
``half_bridge`` run at the same duty and corner within 0.05 percentage points
(``bridgesizer compare`` holds the row once the runs exist). Its deck,
benches/sky130/bridge_duty.sp, is written by ``bridgesizer build`` but is not in
the sign-off, because it does not finish: on the schematic ngspice stops with
timestep too small at the first edge of leg B, and on the extracted block no
window finished within about 18 minutes.

One whole-block ramp of the logic rail at 50% duty, where normal switching
leaves 0 V across the load, is planned at ss_hot outside CI and is not built.
