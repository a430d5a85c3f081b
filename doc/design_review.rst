Design review
=============

The plan of the stage was read in three review passes that had no part in
writing it, each looking for one kind of failure: ordinary operation, limits
and mode changes, and the budgets. Each finding below changed the plan, and none eased a limit. The last
column names the test or run that covers the finding, or says plainly that it
is not built yet. Rows that are not built yet also stand in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix in the plan
     - covering test or run
   * - R1
     - At ss 125 C the extracted wiring has typical sheet resistance and no
       temperature coefficient, so a path that prints 1.40 ohm is really 1.50
       to 1.54 ohm.
     - high
     - Switches sized for 1.05 ohm of devices; devices plus extracted wiring,
       each resistor scaled by its layer's factor k, held at 1.40 ohm; k kept
       per layer and per via; a 'tool:' row names the gap.
     - ``make wire-corner KIT=sky130`` in CI (the ron bench at ss_hot on the
       scaled extraction, 1.5 ohm); tests/test_wiring.py (k per layer against
       the kit's sheet values and coefficients).
   * - R2
     - Taper stage counts rounded per taper give N = 8 and N = 7 at
       Cin1 = 8 fF, which inverts one gate and turns both switches on.
     - high
     - One N of the parity the logic needs for both tapers, A recomputed.
     - tests/test_equations.py (Cin1 = 8 fF and 15 fF); the dead bench at
       every corner on the extracted ``half_bridge``, whose tapers are built
       with one even stage count (tests/test_gate_drive_sizing.py).
   * - R3
     - Efficiency over three periods from the DC state counts the filter's
       stored energy and prints 102 to 107%.
     - high
     - Pic at the block's terminals over whole periods, from the computed
       periodic state, until the settling error is under 1%.
     - Not built yet (efficiency bench).
   * - R4
     - Jitter and duty timed during the filter's start-up move the edges by 1
       to 4 ns with no aggressor.
     - medium
     - Every transient bench starts from the periodic state; the quiet-jitter
       row holds the bench's control run.
     - The dead and duty benches start each edge window from the
       half-circuit's periodic state at the run's duty, computed in the deck
       from the path resistance at the corner (tests/test_benches.py holds the
       arithmetic to a hand calculation). The jitter bench and its quiet
       control are not built yet.
   * - R5
     - The logic rail lost while switching leaves the latches holding one leg
       high and 3.3 V across the earpiece.
     - high
     - A rail monitor forces both legs to idle while the logic rail is absent.
     - The sequence bench on the extracted ``hbridge`` at every corner (row
       logic_rail_absent, at most 50 mV): a 2 us ramp up and down while
       switching, a 100 us ramp with static inputs and leg A's latch started
       wrong, a collapse within 100 ns while leg A is high, and PVDD first.
       The worst case was the collapse at ss_hot, 8.75 mV, and every case at
       every corner stayed under 9 mV (see the characterisation report, Whole
       block).
   * - R6
     - The switch node swings a diode drop past the rails during the dead
       time, and the body diodes inject charge near the latch.
     - medium
     - Peak device voltages printed and held to the kit's ratings; collector
       ring around the nfet arrays; injection study.
     - Not built yet: the device-voltage check and the injection study. The
       collector ring is held by ``make check-rings KIT=sky130`` (repair F4).
   * - R7
     - The delay-cell fault planted as a wire across the cell turns the chain
       into a keeper, so the run voids or the fault is missed.
     - medium
     - Each feedback input reads the delay cell's input net instead; the
       same care for the low-side fault, whose schematic and layout are
       rebuilt together.
     - The low_side_quarter [[fault]] (fails spec:path_resistance with LVS
       passing) and the delay_cell_bypassed [[fault]], whose patch to the
       gate-drive description makes the NAND read XL and the NOR read XH; the
       schematic and layout are rebuilt from it, and it must fail
       spec:dead_time.
   * - R8
     - An impossible power (200 mW) is accepted and sized.
     - medium
     - Sizing refuses a power above the full-scale sine limit through the
       specification's 1.5 ohm.
     - tests/test_design.py (150 mW passes; 157 mW, a negative power and
       RL = 0 fail).
   * - R9
     - CI on two cores exceeds its budget several times over.
     - high
     - Budgets in core-minutes; the committed fit with one point per device
       re-simulated in CI; short benches from the periodic state.
     - The measured core-minutes of the sign-off run and the two-core CI run
       in the closing note of each kit's first issue.
   * - R10
     - The idle current counted only the high sides, while the last taper
       stages leak as much again.
     - low
     - Every device that holds a level is counted.
     - Not built yet (idle bench and its prediction).

Second review
-------------

These cases were found by reading the plan and the specification. Each holds
for the plan as it stood, and each concerns a block that is not built yet, so
the rule went into the block's description (see The output stage, Blocks not
built yet) and the case into the reason of the pending row that the block will
close.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix in the plan
     - covering test or run
   * - S1
     - With 4 ns symmetric delay cells, a 7 ns input pulse ends while the NOR's
       feedback still reports the high side off, so both gates move at 7 ns and
       the dead time is about 0 ns. Pulses this short occur near the peaks of a
       full-scale sine, which the power limit admits.
     - high
     - One-sided feedback delay: block at once, delay only the release.
     - The dead bench's high and low input pulses of d + 0.5 ns and
       2d - 0.5 ns at every corner and sample in CI; the full sweep of 0 to
       20 ns in 0.5 ns steps is ``make dead-full KIT=sky130`` outside CI.
   * - S2
     - If the level shifter stops flipping at 0.9 V and the monitor trips at
       0.6 V, a slowly decaying logic rail leaves the latches holding one leg
       high, about 3.15 V across the load.
     - high
     - The trip point lies above the shifter's lowest working rail and below
       the lowest logic rail less its ripple, over corners and mismatch.
     - The project's rows monitor_above_shifter and monitor_below_rail, with
       their mismatch rows, on the extracted ``level_shifter`` and
       ``rail_monitor`` at every corner and at -40 C and 125 C: the least margins were 153 mV above the shifter and 181.5 mV below 1.47 V, both at ss and -40 C, and 225 to 240 mV over 8 samples at tt (sign-off runs of commit 0b0bf3c, see the characterisation report, Whole block). The
       sequence bench's 2 us ramp and 100 ns collapse (row R5).
   * - S3
     - The half-circuit load returned to ground makes the leg source current at
       every duty, so dead time shortens every pulse and the duty error reads
       11 ns where the bridge has 21 ns (0.53%, over the 0.5% limit).
     - medium
     - RH and CH return to an ideal PVDD/2 source, with the periodic state
       computed for that load, and one duty point checked against the bridge.
     - The duty bench on the extracted ``half_bridge`` with RH and CH
       returned to PVDD/2, at duties 0.1, 0.5 and 0.9 (row duty_error). The
       whole block's duty deck at 10% (benches/sky130/bridge_duty.sp) is
       written but is not in the sign-off, because it does not finish: on the
       schematic ngspice stops with timestep too small at the first edge of
       leg B, as the one-leg deck does at 90% duty, and on the extracted block
       no window finished within about 18 minutes. The check of one duty point
       against the whole bridge is therefore not made.

Review of the new rules
-----------------------

A fresh review pass that saw only the specification, the plan and the rules
above worked each case with arithmetic and one ngspice run of a single
nfet_g5v0d10v5 (W = 10 um, L = 0.5 um, tt models, Vds = 3.3 V, Vgs
swept at -40, 27 and 125 C). Each finding changed the rules in The output stage,
Blocks not built yet. All of them concern blocks that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - V1
     - The usual one-sided form, the OR of a gate output and its own delayed
       copy, meets the first rule in words. With d = 4 ns and a 7 ns input
       pulse the high side is on for 3 ns, which never reaches the delayed copy
       (or is swallowed by a starved delay cell), so the NOR is released at once
       and the dead time is about 0.2 ns for every width from d to 2d.
     - high
     - Set and reset timing element in each feedback path: strong reset at
       turn-on, timed release from turn-off. The OR form is named as not
       acceptable.
     - Not built yet: the dead-bench pulse sweep must show at least 1 ns at
       d + 0.5 ns and 2d - 0.5 ns.
   * - V2
     - A sweep as separate runs, 21 widths by 2 polarities by 11 corner and
       mismatch runs, comes to 462 runs and far over the 40 core-minute budget.
       Widths under d never turn the incoming switch on, and the rule said
       nothing of what is printed then.
     - medium
     - One pulse train per run with both polarities, from the train's periodic
       state; a dead time is printed only where both gates cross.
     - Not built yet: the dead bench's run time recorded with its first run.
   * - V3
     - With an inverting timing element, the planted fault that reads the
       element's input net would invert the feedback, so the run may fail to
       converge instead of failing the dead-time row. Step 5 also left out the
       combining gate's delay.
     - low
     - The element is non-inverting from input to output, so the fault as the
       plan names it removes only the delay. The prediction includes the
       combining gate.
     - Not built yet: the delay_cell_bypassed [[fault]] must fail
       spec:dead_time with a figure under 1 ns.
   * - V4
     - The window can be empty. Sized only at 1.62 V, the shifter keeps 0.84 of
       its pull-down current at 1.52 V and -40 C, so with a 1.2x margin it stops
       flipping near the window's upper bound. The nfet threshold moves 0.26 V
       over temperature (0.786 V at -40 C, 0.528 V at 125 C, tt).
     - high
     - The shifter is sized to flip at the monitor's lowest trip point less
       100 mV, at ss and both temperature ends, including ss at -40 C.
     - The shifter keeps its own rule (four times the latch current at
       1.52 V), and the window's lower edge is its lowest working rail, which
       the monitor bench measures on the extracted cells at every corner, both
       temperature ends and 8 samples (rows monitor_above_shifter and
       monitor_above_shifter_mismatch). At ss and -40 C the shifter's lowest working rail was 1.065 V and the trip 1.218 V.
   * - V5
     - The window's upper bound moved with an unbounded ripple (the ripple row
       has only a minimum), and it bounded the trip point but not the release.
     - medium
     - The bound uses the largest ripple that the jitter bench prints at
       ss_hot, and binds both trip and release.
     - The bound uses the design's ripple allowance (monitor_ripple_v,
       0.15 V, so 1.47 V) and binds both points (row monitor_below_rail). The
       jitter bench, which prints the ripple, is not built yet, so the
       allowance is not yet held against it.
   * - V6
     - At the 100 mW duty, normal switching already puts 1.79 V DC across the
       load, so a frozen latch can't be told from normal operation by the
       sequence bench's figure. Ramps slow enough to expose a window broken by
       50 mV cost about 81 core-minutes at three corners.
     - medium
     - The window is checked on the gate-drive cells alone. One whole-block
       ramp at 50% duty, where normal switching gives 0 V across the load, runs
       outside CI.
     - The monitor bench on the extracted ``level_shifter`` and
       ``rail_monitor`` (about 20 s a run). The sequence bench takes its
       switching cases from the bridge outputs after the rail is gone, so a
       frozen latch shows about 3.2 V there. The 50% whole-block ramp outside
       CI is not built.
   * - V7
     - A monitor acting on the NAND and NOR directly while a high side is on
       moves both gates together, about 3 A of shoot-through, which the
       sequence bench's DC figure can't see.
     - low
     - The force enters ahead of the non-overlap generator, on the shifted
       input.
     - The level shifter's output stage is the NOR of OA and IDLE, ahead of
       the non-overlap generator. The sequence bench prints the peak PVDD
       current after the collapse (peak_pvdd_ma, not judged); the trip edge's
       dead time is not printed.
   * - V8
     - With the load returned to PVDD/2, the dead time adds in full to the
       duty error at 10% duty, and no step budgeted the drivers' rise and fall
       asymmetry against it.
     - medium
     - Step 6 holds asymmetry plus the largest predicted dead time under 8 ns
       (0.2% at 250 kHz) at every corner.
     - Not built yet: the duty bench at 10% and 90% at ss_hot, at the
       crossings and under mismatch.
   * - V9
     - The whole-bridge check had no duty point or tolerance. At 50% duty a
       wrong return differs by only d/T.
     - low
     - The check runs at 10% duty, within 0.05 percentage points.
     - Not made: the whole-block duty deck does not finish (row S3).

The same pass found that each of the three cases of the second review
holds for the plan as it stood.

Repairs after the first landing
-------------------------------

The power switches were read again as a new user would read them, and a random
layout draw was made of the built cell. Each finding below was repaired.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - F1
     - The design file with 16 ohm and 200 mW sized the same switches as 32
       ohm and 100 mW and printed a predicted efficiency of 92.0% under its own
       93% target, because the device resistance was a hand-set input.
     - high
     - The width is derived. The kit's drawing policy (1.40 ohm wired target,
       0.35 ohm wiring allowance) sets the path row's least width, a sweep of
       the predicted loss (conduction through devices and wiring, gate charge
       of switches and tapers, drain capacitance) sets the efficiency row's
       range, and the smaller width in both is taken and its row printed. No
       overlap stops with an error that names both rows and the best
       efficiency. The design file holds no resistance.
     - tests/test_size.py: the committed sizes from the specification's own
       inputs; 200 mW into 16 ohm widened to 93.1%; 1 mW into 32 ohm at 80%
       stops naming both rows and writes nothing; the binding row in both
       orders; the sweep verb. tests/test_design.py: a missing or garbled
       efficiency target and a hand-set resistance fail.
   * - F2
     - The extracted path was predicted as the wiring budget over the largest
       metal k, which restates the budget, so the table's 20% test could not
       catch a layout whose wiring is off.
     - medium
     - The layout script records the straps, buses, via arrays and contact
       columns it draws, and a ledger turns them into ohms with the kit's
       typical sheet and cut values. The comparison adds that wiring to the
       fitted devices at every corner and names its basis.
     - tests/test_drawn_wiring.py (a strap's squares and sheet value by hand
       against the ledger; every element kind of a small cell);
       tests/test_compare.py; ``bridgesizer compare`` in CI, 2.1 to 5.1% low
       at every corner.
   * - F3
     - The wire corner took 18 of the 29 core-minutes of a two-core CI run,
       because its own extraction left 622,312 resistors for ngspice.
     - medium
     - Both networks are reduced exactly at DC after scaling (star-mesh at
       free nodes of up to 12 resistors, series and dead ends as its smallest
       cases, parallel merges), and signoff's tt figure is read from its values
       table instead of a second extraction.
     - tests/test_network.py (a ladder and a bridge by hand, kept device,
       capacitor and port nodes, a via stack, a garbled line);
       ``make wire-corner KIT=sky130`` in CI (1.87 core-minutes); the reduced
       against the whole netlist at ss_hot, 1.36018 ohm both.
   * - F4
     - A random draw of eight mutants of the built cell (seed 20261223) left
       two survivors that passed DRC, LVS and the path row: the tap, nsdm and
       contacts taken off one side of the n-well collector ring, and a 4 um
       gap with legal ends cut through one side.
     - medium
     - A KLayout check passes only where a closed n-well loop and a closed n+
       tap loop surround every thick-oxide nfet array with licon along every
       side (no stretch over 1.0 um). Its ring-walking functions are shared
       with the guard-ring check to come.
     - tests/test_rings.py (built cell passes; one side untapped, a gap with
       legal ends, a corner gap, the ring around the wrong array, a missing
       tap layer, a garbled GDS and a contact gap just past the limit fail);
       ``make check-rings KIT=sky130`` in CI; the fault collector_ring_open.
   * - F5
     - The wire-corner table gave 0.140 ohm as the path row's margin, but it
       covers only the two switch legs.
     - low
     - The table's first row names the switch legs, and its margin row is
       gone.
     - None: pending row sky130:tool:wire_corner.

Review of the changes after the first landing
---------------------------------------------

After the power switches landed, the plan changed in three places: the device
resistance is derived from the specification's inputs, the timing benches run
in windows around the edges, and the budgets were re-planned per bench. One
review pass that had no part in the changes worked these cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix in the plan
     - covering test or run
   * - W1
     - An edge window started with .ic on the inductor current only takes
       effect with uic, which starts every other node at 0 V, so the high sides
       are on at t = 0 and the rail monitor can hold both legs idle through the
       whole window.
     - high
     - Each inductor of a window becomes a current source at its periodic-state
       value and the transient starts from a normal operating point. The eff
       bench starts from every node's operating point or runs whole periods
       until its printed settling error is under 1%.
     - The dead and duty benches run edge windows from a normal operating
       point. ``make window-check KIT=sky130`` held the dead bench's
       rising-edge window at tt to a whole period of the same edge with the
       real inductor (commit 0c7c06d): dead time 5.766 against 5.767 ns and IN
       to OUT 5.471 against 5.466 ns, within 0.1 ns. The jitter bench is not
       built yet.
   * - W2
     - The per-bench budget left out DRC, LVS, extraction, the faults that
       rebuild the layout and the jitter windows, so a kit needed about 58
       core-minutes and CI about 127.
     - high
     - A kit's sign-off is planned at 50 core-minutes with the fixed costs and
       faults, jitter at 8 phases in CI, and CI at 110 core-minutes for both
       kits.
     - The measured core-minutes of each sign-off and a ``taskset -c 0,1`` CI
       run in every closing note. The sign-off with three faults took 7.2
       core-minutes (doc/characterisation.rst, Run time).
   * - W3
     - Merging series resistors alone leaves the via-stack nodes, which join
       three or more, and a merged metal and via chain scaled by the largest k
       reads 0.22 ohm of wiring as up to 0.57 ohm.
     - medium
     - Each resistor is scaled by its own layer's k before any reduction, and
       the reduction is exact at DC.
     - Repair F3: the scaled extraction is made with the scaled technology
       file before the reduction, and the reduced and whole netlists agree at
       ss_hot (1.36018 ohm both). Series merges alone removed no resistor of
       this cell, which the star-mesh step answers.
   * - W4
     - At 1 mW into 32 ohm the path row needs at least 19.6 mm while the
       efficiency peaks near 81% at 8 mm, and a rule that takes the smaller
       budget picks 1.05 ohm and raises no error.
     - medium
     - The smallest width above the path row's least width and inside the
       efficiency range; no overlap stops with an error naming both rows.
     - Repair F1 (tests/test_size.py at 1 mW and at 16 ohm and 200 mW). The
       tool finds 21.49 mm for the path row and a peak of 82.4% at 7.35 mm.
   * - W5
     - A monitor that releases 0.1 V below the shifter's lowest working rail
       passes a 2 us ramp (28 mV on the load) while a 100 us ramp holds a leg
       high for 6.2 us and puts about 1 V on it.
     - medium
     - The sequence bench adds a 100 us ramp with static inputs and each latch
       started wrong, and a rail collapse within 100 ns; the monitor's window
       is a DC row at every corner and crossing.
     - The sequence bench's four cases (row R5) and the monitor's window rows
       (row S2).

Review of the rail monitor and the whole block
----------------------------------------------

Before the whole block was signed off, a fresh review pass that saw only the
requirements and the plan of the rail monitor, the level shifter's NOR and the
whole block worked the cases below with arithmetic and ngspice runs of single
devices and of the monitor as the plan described it (tt, ss and ff at -40, 27
and 125 C, PVDD 3.3 V). It did not run the level shifter, the whole block or
the sequence bench. The plan described the hysteresis branch with its switched
pfet at the PVDD end and every device at one L, while the cell switches the
branch at X and sets only the sense device's L, so the monitor figures of M2
belong to that description rather than to the cell.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - M1
     - The sequence figure taken as V(OUTA) - V(OUTB) reads 0 V when both legs
       are frozen high, and with both inputs low and both latches started wrong
       a frozen pair gives 0 V across the load. A .nodeset only steers the
       first operating point, so the wrong start may silently not happen. After
       a perfect trip from the 100 mW level the load itself still rings to
       -77 mV at 28 us.
     - high
     - In (a) and (b) leg A's latch starts in the state of a high input and
       leg B's in that of a low one, so a latch that stays frozen puts about
       3.2 V across the load. The deck records both latch nodes at the first
       point of (b), and the post script fails the run unless they started as
       intended. The switching cases take the mean of V(OUTA) - V(OUTB) over
       one carrier period two periods after the rail is gone, so the figure is
       the DC that the bridge drives rather than the filter's ringing.
     - The sequence bench at every corner (row logic_rail_absent, at most 8.75 mV) and
       tests/test_sequence.py (latch start states just past PVDD/2 each way).
       With the monitor's output tied low in a schematic trial, (a) and (c)
       read 3227 and 3229 mV. Starting the latches apart also showed that (d)
       read 98 mV at ss_hot on the schematic while its latch nodes were held
       at 0 and 3.3 V with PVDD at 0 V, a state that no power-up from 0 V
       reaches, so (d) now starts with every latch node at 0 V.
   * - M2
     - With every device at one L the trip (1.206 to 1.301 V) and release
       (1.304 to 1.369 V) do not move with L, and the hysteresis is 68 to
       98 mV, so the plan's figures and its square-law margins did not follow
       from the plan's description.
     - high
     - The cell's own netlist (bridgesizer/gatedrive.py) is the definition.
       The window is signed off from the slow-ramp bench on the extracted
       cells, and the sizing's prediction is only held against it in the
       predicted-versus-simulated table.
     - The monitor bench on the extracted cells: the least margins were 153 mV above the shifter and 181.5 mV below 1.47 V, both at ss and -40 C, and 225 to 240 mV over 8 samples at tt (sign-off runs of commit 0b0bf3c, see the characterisation report, Whole block).
   * - M3
     - With 68 mV of hysteresis and 100 to 150 mV of ripple, IDLE chatters
       while the rail crosses the window (30 to 500 edges per pass, runt
       pulses down to 2.5 ns at 10 MHz ripple).
     - medium
     - Not mended. Both points lie below the lowest corner rail less the ripple
       allowance, so a rail inside its specified range never reaches them, and
       the shifter works throughout the window, so a runt only holds both legs
       idle for its length and passes through the interlock. The cell's own
       hysteresis is 70 to 108 mV over the corners, close to the 68 to 98 mV
       that the review pass found for the plan's description.
     - The monitor bench: release less trip 70 to 108 mV at every corner
       (sign-off runs of commit 0b0bf3c).
   * - M4
     - On a slow ramp XB takes 2.5 to 4.8 us and IDLE 174 to 277 ns to swing,
       so the NOR sees IDLE between the rails for hundreds of nanoseconds
       (PVDD crowbar peak 121 to 155 uA).
     - medium
     - Not mended: IDLE only moves while the rail crosses the window, and a
       slow S still passes through the non-overlap generator's interlock. A
       regenerative stage ahead of IDLE would remove it.
     - The sequence bench's 2 us and 100 us ramps (row logic_rail_absent).
   * - M5
     - The trip moves about 0.3 V per volt of PVDD. At 3.6 V the release
       reaches 1.472 V at ss -40 C and 1.527 V at fs -40 C, and the static
       current 232 nA.
     - medium
     - Not mended: the specification fixes PVDD at 3.3 V at every corner and
       states no tolerance. A PVDD range would enter the window row as corners.
     - None yet.
   * - M6
     - The skew corners are not in the window row. At fs -40 C the release is
       1.425 V, 45 mV below the window's top.
     - low
     - The crossing study (pending row sky130:study:crossings) runs the sf and
       fs skews of every block's shortest bench, the monitor bench among them.
     - Not run yet (pending row sky130:study:crossings).
   * - M7
     - With a 100 ns PVDD rise and VDD at 0 V, IDLE stays below PVDD/2 for 59
       to 70 ns while PVDD is above 1.5 V.
     - low
     - Not mended: the specification gives no PVDD slew. The sequence bench's
       PVDD-first case ramps PVDD from 0 to 3.3 V in 10 us with every latch
       node at 0 V, and faster ramps are not run.
     - The sequence bench's PVDD-first case.
   * - M8
     - A 1 mV DC sweep of the monitor jumps between branches and reports an
       inverted hysteresis, and trapezoidal integration rings into false edges.
     - low
     - The window bench is a transient ramp and its post script counts the
       edges and fails a run in which IDLE chatters. Doubling the steps or
       holding each for 80 us left the trip and release unchanged at ss
       -40 C, and a continuous slow ramp agreed within 0.2 mV.
     - The monitor bench on the extracted cells: the least margins were 153 mV above the shifter and 181.5 mV below 1.47 V, both at ss and -40 C, and 225 to 240 mV over 8 samples at tt (sign-off runs of commit 0b0bf3c, see the characterisation report, Whole block).

The same pass found these to hold: the window at PVDD 3.3 V over tt, ss and ff
at -40, 27 and 125 C for its description (231 mV above the shifter's 1.07 V and
101 mV below 1.47 V at ss -40 C), a mismatch spread of 1.8 mV (trip) and
1.6 mV (release) over 8 samples at tt, a static current of 14 to 117 nA with
the rail present and under 1.3 nA with it absent, node X held at 3.300 V by
the loads at 125 C with the rail absent, IDLE high 75 to 115 ns after a 100 ns
collapse of the rail begins (about 18 mV on the load by hand), and the force
entering ahead of the non-overlap generator.
