Characterisation of the SKY130 stage
====================================

This report gives the measured figures of the cells ``switch_leg``,
``half_bridge`` and ``rail_monitor`` and of the whole block ``hbridge`` on
SKY130, each with the run that made it. The gate-drive and whole-block figures
are in their own sections, with their runs. Unless a row says otherwise, the sign-off,
comparison and wire-corner figures come from one run on the tree of commit
ad34ad2, eight cores::

    signoff run signoff/hbridge_sky130.toml
    make wire-corner KIT=sky130
    python3 -m bridgesizer compare designs/sky130.toml

Sizing
------

``bridgesizer size designs/sky130.toml`` derives the switch width from the
specification's inputs (100 mW into 32 ohm at a 250 kHz carrier, a 93%
efficiency target) and the kit's drawing policy (a wired target of 1.40 ohm and
a wiring allowance of 0.35 ohm at the worst corner, so 1.05 ohm of devices).
Two rows bound the width of one leg, both switches together:

===============================  ==================================
row                              width of one leg
===============================  ==================================
path, 1.05 ohm of devices        at least 21.49 mm
efficiency, 93% at 100 mW        11.24 to 434.40 mm
===============================  ==================================

The path row binds, so the sizes are those signed off before the derivation.
The worst R*W is at ss 125 C for both devices (3021 ohm um for the nfet and
9072 ohm um for the pfet), and Wn/Wp = sqrt(3021/9072).

==================  ==============  ==============
quantity            high side       low side
==================  ==============  ==============
device              pfet_g5v0d10v5  nfet_g5v0d10v5
L                   0.5 um          0.5 um
finger width        28 um           28 um
array instances     14 x nf 36      8 x nf 36
total width         14,112 um       8,064 um
==================  ==============  ==============

The predicted loss takes each term at its worst locked corner: 4.27 mW of
conduction through the devices and the wiring allowance, 0.254 mW of gate charge
for the switches and their tapers, and 0.043 mW for the drain capacitance, so
the predicted efficiency is 95.6%.

The finger width is bound by the 15 um tap distance, because the taps stand in
a ring around each array instance. The gate's poly RC would allow 48 um and the
model bins 1010 um.

Other inputs
~~~~~~~~~~~~

``bridgesizer size`` on copies of designs/sky130.toml with other power, load
and target, from the committed fit (tests/test_size.py holds both cases on the
sample table of its cases, where the figures differ a little):

==============================  ===============================================
design                          result
==============================  ===============================================
200 mW into 16 ohm, 93%         the efficiency row binds; 28.22 mm (10 and 18
                                instances), 0.821 ohm of devices, 93.1%
1 mW into 32 ohm, 80%           stops: the path row needs 21.49 mm, the
                                efficiency row holds only from 3.96 to 13.46 mm,
                                best 82.4% at 7.35 mm
==============================  ===============================================

The plan estimated about 19.6 mm and a peak near 81% at about 8 mm for the low
power case. The tool's path figure follows from the fitted R*W at ss 125 C and
the 1.05 ohm budget, and its efficiency adds the drain capacitance to the gate
charge.

``bridgesizer sweep designs/sky130.toml`` prints the trade of area against
predicted efficiency and path resistance, with the design's point marked, and
writes it as CSV (build/sky130/sweep.csv). Its area column takes 1.597 um2 per
um of switch width, the drawn cell's 35,412 um2 over its 22,176 um, so the
design's point reads 0.0354 mm2.

The predicted conduction loss was held once against a second simulation.
tests/test_size.py runs the ron bench on the schematic netlist at tt with
ngspice and multiplies the path by Irms squared: 2.333 mW, against the
prediction's 2.359 mW (+1.1%).

Path resistance
---------------

The ron bench places two ``switch_leg`` cells as the two legs of the bridge,
drives the gates from ideal sources and forces 80 mA through each conducting
path in turn. signoff runs it on the RC-extracted layout at every corner. Both
paths print the same value, because the legs are identical.

=========  ==========  =========  =========  ==========  ===========  =======
corner     prediction  path       high side  low side    limit        margin
=========  ==========  =========  =========  ==========  ===========  =======
tt         0.935 ohm   0.958 ohm  0.597 ohm  0.361 ohm   1.5 ohm      0.542
ss_hot     1.198 ohm   1.223 ohm  0.751 ohm  0.472 ohm   1.5 ohm      0.277
ff_cold    0.765 ohm   0.786 ohm  0.488 ohm  0.298 ohm   1.5 ohm      0.714
=========  ==========  =========  =========  ==========  ===========  =======

The prediction is the fitted device resistance at the corner plus the drawn
wiring, 0.180 ohm for the path (0.104 ohm high side, 0.076 ohm low side). The
layout script records every strap, bus, via array and contact column that it
draws, and data/sky130/switch_leg_wiring.json (written by ``bridgesizer
build``) turns them into ohms with the kit's typical sheet and cut values. The
licon contacts of the finger columns give 0.087 ohm of the path and the met4 and
met5 combs and buses 0.069 ohm. ``bridgesizer compare designs/sky130.toml``
prints every side and corner with its basis and marks a prediction more than
20% off as a miss. None is: the path rows lie 2.1 to 2.7% low, the high sides
0.6 to 1.2% low and the low sides 4.5 to 5.1% low.

The drawn wiring is about 14% below the wiring in signoff's netlist. Magic
places each finger's terminal at the middle of its diffusion, so the current
runs along the diffusion to the contacts, which the drawing does not have
(about 0.03 ohm), and it counts 76 licon cuts where 82 are drawn in a column.

On the schematic netlist, with no wiring, ``signoff sim
signoff/hbridge_sky130.toml ron --schematic`` gives 0.747, 1.009 and 0.577 ohm
at tt, ss_hot and ff_cold, against 0.755, 1.017 and 0.585 ohm predicted from the
fit (commit 72b8b41).

Wiring at its worst corner
--------------------------

signoff extracts the wiring at typical sheet resistance with no temperature
coefficient. At ss_hot each layer is k times larger, so ``make wire-corner
KIT=sky130`` extracts the layout twice with the project's own Magic script,
once with the kit's technology file and once with a copy in which every layer's
and contact's resistance is multiplied by its k. It then runs the ron bench at
ss_hot on the scaled netlist. The contacts to diffusion take k from the kit's
n+ and p+ contact corners (1.646 and 1.427). Diffusion and well resistance take
the largest k of any layer (2.907, via), because the kit gives no temperature
coefficient for them.

Magic splits each net into an unsimplified network (622,312 resistors against
the 34,972 of signoff's netlist). Before ngspice reads them, both networks are
reduced exactly at DC: every node that is not a port, a device terminal or a
capacitor node and joins at most 12 resistors is removed by a star-mesh
transform, of which series resistors and dead ends are the smallest cases, and
parallel resistors are merged as they appear. That leaves 46,209 resistors. The
port networks of the reduced and the whole netlists agree within 6.1e-12
relative, and the scaled network of every port lies between the smallest and
largest k.

===================================================================  ==========
figure                                                               value
===================================================================  ==========
two switch legs at ss_hot, ideal gate drive, wiring times k          1.360 ohm
limit                                                                1.5 ohm
own extraction against signoff's, tt                                 0.962 against 0.958 ohm (+0.42%)
===================================================================  ==========

The wiring of ``half_bridge`` and ``hbridge`` (about 0.09 ohm of the block's
path at typical sheet values) is not scaled, so the path row's margin at its
wiring corner has not been measured (pending row sky130:tool:wire_corner).

signoff's tt figure is read from spec/values.csv of the last ``signoff run``,
so the wire corner runs after it. Simulating signoff's netlist with the same
deck gives the same 0.957959 ohm.

The reduction was held once against the whole network. On the tree of commit
51dd6cc, ``python3 -m bridgesizer.wirecorner --config
signoff/hbridge_sky130.toml --corner ss_hot --unreduced`` simulated the whole
scaled netlist beside the reduced one: both print 1.36018 ohm on both paths, a
difference under 4e-6, in 433.7 s of ngspice against 9.3 s.

Magic's own network simplification was measured on the same cell. At a
tolerance of 1000 it spent 870 s of CPU in extresist and still wrote 622,312
resistors with the same port resistances, and a coarser tolerance changes
nothing while the simplification is off. Its merges also depend on the resistor
values, so the typical and scaled networks could be split differently and fail
the scaling check. The star-mesh reduction is exact and takes 12 s.

Layout
------

The cell measures 35,412 um2 (signoff's LVS figure ``switch_leg.area_um2``). The
extraction holds 792 devices (one per finger) and 34,972 resistors. At tt the
wiring adds 0.21 ohm to the path, about 22%, and roughly 0.09 ohm of that is
the contact resistance of the generator's licon columns, which the straps
cannot reduce.

The n-well collector ring around the nfet array is held by ``make check-rings
KIT=sky130``. On the built layout it finds one closed n-well loop and one
closed n+ tap loop around the 288 nfet gates, with 1324 licon cuts and no side
longer than 0.785 um without a cut (the check's limit is 1.0 um), in 0.6 s.

Gate drive of one leg
---------------------

The figures below come from the sign-off run of a whole CI run from a clean
clone of commit 1757eed on eight cores (``CI=true HOME=$(mktemp -d) bash
.ci/run``), on the extracted ``half_bridge`` with the half-circuit load
returned to PVDD/2. Every row holds at every corner and sample.

=========  ==================  ==================  ====================  ====================
corner     dead time, rising   dead time, falling  IN to OUT at 50%,     duty error at 0.1,
           (ns)                (ns)                rising / falling (ns) 0.5, 0.9 (%)
=========  ==================  ==================  ====================  ====================
tt         5.74                6.13                5.47 / 6.69           0.172, 0.030, 0.112
ss_hot     8.47                8.09                6.25 / 7.67           0.228, 0.035, 0.177
ff_cold    4.11                4.63                4.88 / 5.99           0.131, 0.028, 0.073
=========  ==================  ==================  ====================  ====================

The dead-time row holds from 1 to 10 ns, so ss_hot keeps 1.5 ns of margin.
The design window of 2.5 to 6 ns is missed at tt (falling edge) and at
ss_hot. The input pulses of d + 0.5 ns and 2d - 0.5 ns (4.51 and 7.52 ns)
hand over with 5.69 to 6.09 ns at tt and 4.03 to 4.64 ns at ff_cold. At
ss_hot neither pulse hands over, because the incoming switch stays off. The
eight mismatch samples at tt give dead times of 5.61 to 6.24 ns and duty errors
of 0.0296 to 0.0314% at 50% duty. The duty error stays under the 0.5% limit
everywhere and meets the 0.2% target except at 10% duty at ss_hot (0.228%),
where the dead time adds in full to the rising delay.

With the delay-cell fault planted (``delay_cell_bypassed``), the dead bench
printed 0.52 to 0.56 ns at tt in the fault run of the sign-off run of commit
562fd2a, so the row fails as it must. The guard-ring fault leaves no closed p+
tap loop around the level shifter, and the check says so.

``make window-check KIT=sky130`` held the dead bench's rising-edge window at tt
to a whole period of the same edge with the real inductor (commit 0c7c06d): the
dead times were 5.766 and 5.767 ns and the delays from IN to OUT 5.471 and
5.466 ns. The inductor current came back to -11.506 mA after one period,
against -11.551 mA in the computed periodic state. The window took 60 s of
ngspice CPU and the period 1046 s.

The sizing predicts the dead times, delays and duty errors from the fit
(``bridgesizer size``), and ``bridgesizer compare`` holds them to the run.
The dead times are predicted 28 to 41% short, the delays about 55% short and
the duty errors 8 to 86% short, so every gate-drive row but one is printed as
MISS. The prediction is made for the schematic, whose netlist carries no drain
junctions (xschem's LVS netlist drops ad, as, pd and ps) and no wiring, while
the extracted leg adds both to every node of the gate drive. The schematic
decks of the sizing gave dead times within 15% of the prediction.

The layout of ``half_bridge`` measures 374 by 217 um (81,119 um2 in
signoff's LVS figure), of which ``switch_leg`` is 35,412 um2.

Whole block
-----------

The figures below come from the sign-off run of a CI run from a clean clone of
commit 0b0bf3c on six cores (``CI=true HOME=$(mktemp -d) taskset -c 2-7 bash
.ci/run``). That run passed its tests, builds and ring checks, and its DRC,
LVS and extraction of all five cells, and finished the ron, dead, duty and
monitor runs. It was stopped while its sequence runs hung, because the deck's
``reset`` dropped the solver options that the extracted block needs (see
below), so it gave no verdict. The dead-time and duty figures of one leg agree
with the gate-drive section within 0.04 ns and 0.01 percentage points (ss_hot
8.50 and 8.11 ns; duty error at most 0.235% at 10% at ss_hot; 8 samples 5.71 to
6.14 ns).

Path resistance with the drivers on
   The ron bench drives INA and INB of the extracted ``hbridge``, so the gates
   are driven by the block's own tapers.

   =========  ===========  ===========  ==========
   corner     path (ohm)   high side    low side
   =========  ===========  ===========  ==========
   tt         1.0478       0.6418       0.4060
   ss_hot     1.3133       0.7961       0.5173
   ff_cold    0.8758       0.5324       0.3434
   =========  ===========  ===========  ==========

   Both paths agree within 10 uohm. Against the two ``switch_leg`` cells with
   ideal gate drive (1.2232 ohm at ss_hot) the block adds about 0.09 ohm, the
   wiring of ``half_bridge`` and of the top cell between the switches and the
   pins. The wire corner scales only the switch legs' wiring, so that share is
   unscaled (pending row sky130:tool:wire_corner).

Rail monitor
   The monitor bench on the extracted ``level_shifter`` and ``rail_monitor``
   (rows monitor_above_shifter and monitor_below_rail, at least 0 mV):

   =========  ======  ========  ========  ========  ===========  ===========
   corner     temp    trip (V)  release   shifter   above the    below
                                (V)       lowest    shifter      1.47 V
                                          (V)       (mV)         (mV)
   =========  ======  ========  ========  ========  ===========  ===========
   tt         -40 C   1.1925    1.2675    1.0050    187.5        202.5
   tt         125 C   1.1025    1.2075    0.7650    337.5        262.5
   ss_hot     -40 C   1.2184    1.2885    1.0654    153.0        181.5
   ss_hot     125 C   1.1164    1.2248    0.8231    293.3        245.3
   ff_cold    -40 C   1.1692    1.2555    0.9536    215.6        214.5
   ff_cold    125 C   1.0830    1.1865    0.7035    379.5        283.5
   =========  ======  ========  ========  ========  ===========  ===========

   The least margins are 153 mV above the shifter and 181.5 mV below the
   window's top, both at ss and -40 C. The eight mismatch samples at tt give
   232.5 to 240 mV and 225 to 232.5 mV, a spread of one step of the bench's
   staircase (7.5 mV). The hysteresis (release less trip) is 70 to 108 mV. The
   sizing predicted the trips 11 to 31 mV low, the shifter's rail 3 to 48 mV
   high and the releases 50 to 84 mV high, so ``bridgesizer compare`` marks
   most release rows MISS against its 50 mV tolerance. The static current is only
   predicted (0.015 to 0.074 uA over the process and temperature ends); the
   idle bench that measures it is not built yet.

Sequence
   The sequence decks of the same run, with the solver options set again
   after each ``reset``, were run by hand with ngspice on that run's extracted
   block (``ngspice -b run.sp`` in a copy of each run folder, then ``python3
   -m bridgesizer.sequence --dir FOLDER --limits
   signoff/hbridge_sky130.limits.toml``). Row logic_rail_absent is at most
   50 mV.

   =========  =========  =========  =========  =========
   corner     (a) 2 us   (b) 100 us (c) 100 ns (d) PVDD
              ramp (mV)  ramp (mV)  collapse   first (mV)
                                    (mV)
   =========  =========  =========  =========  =========
   tt         3.84       0.001      6.81       0.31
   ss_hot     3.99       0.001      8.75       0.41
   ff_cold    3.81       0.001      5.73       0.03
   =========  =========  =========  =========  =========

   The worst case is the collapse at ss_hot, 8.75 mV: the mean of V(OUTA) -
   V(OUTB) two carrier periods after the rail is gone, which is the filter
   current still decaying through the low sides. The peak PVDD current after
   the collapse is 25 to 27 mA, which gives no sign of shoot-through, but it
   moved by 25 to 60% with TMAX in the bench's trials and is only an
   indicator. Each run took
   about 10.7 minutes on one core, of which the two re-readings of the netlist
   by ``reset`` cost about 3.

Area
   signoff's LVS figure ``hbridge.area_um2`` is 172,060 um2 (0.172 mm2), under
   the 0.2 mm2 of the stretch row and more than twice the 0.08 mm2 design
   target. Two ``half_bridge`` cells take 162,888 um2 (81,444 um2 each), the
   monitor 1,596 um2, and the channel and pin rows the rest. The block is
   11.6 um taller than a leg because of them.

Run time
--------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - run
     - time
   * - device fit, ``bridgesizer fit sky130 --jobs 3`` (the run recorded in
       the header of data/sky130/device_fit.csv)
     - 35 s wall, 1.51 core-minutes
   * - signoff run with its three faults, eight cores
     - 4.5 min wall, 7.2 core-minutes
   * - signoff run of ``half_bridge`` and ``switch_leg`` with five faults,
       eight cores, in the clean-clone CI run of commit 1757eed (DRC 193 s,
       LVS 75 s and extraction 273 s in parallel, the rows 1018 s, the faults
       1006 s in the run of commit 562fd2a)
     - 35.2 min wall, 114.6 core-minutes (planned 50)
   * - whole CI run from a clean clone of commit 1757eed, eight cores
     - 36.9 min wall
   * - wire corner, eight cores: extraction 52.1 s, reduction 24.3 s, checks
       11.6 s and ngspice 24.4 s of CPU
     - 65 s wall, 1.87 core-minutes
   * - the wire corner before the reduction, two cores (commit 72b8b41) and
       eight cores (commit 2380cd1)
     - 11.4 min wall on two cores, 18.1 core-minutes on eight
   * - whole CI run from a clean clone of commit 1c64f27 on two cores
       (``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), of which
       the signoff run took 6.0 min and 8.4 core-minutes and the wire corner
       66 s and 1.94 core-minutes
     - 8.0 min wall, 11.2 core-minutes
   * - the same run at commit 72b8b41, before the reduction
     - 18.7 min wall, 29.0 core-minutes
   * - one carrier period of the extracted legs at tt (``make benchmark
       KIT=sky130``, commit 72b8b41)
     - 1.48 core-minutes of ngspice (aim 1.5)
   * - signoff run of the five cells of the whole block, six cores, in the
       clean-clone CI run of commit 0b0bf3c (DRC 559 s, LVS 182 s and
       extraction 591 s in parallel; the run was stopped in its sequence runs)
     - layout checks about 10 min wall
   * - the same layout checks on two cores, in the clean-clone CI run of
       commit 0b0bf3c under ``taskset -c 0,1`` (DRC 637 s, LVS 638 s,
       extraction 950 s)
     - about 16 min wall
   * - one sequence run on the extracted block, by hand as above
     - about 10.7 core-minutes (planned 4 for idle and sequence together)

The benchmark drives two ``switch_leg`` cells at 250 kHz into the Butterworth
filter and 32 ohm from the filter's periodic state, at the duty for 100 mW. It
read the netlist in 11.2 s and spent 77.4 s in analysis (604 time points), and
it delivered 99.85 mW with 3.27 mW lost in the switches over the period.

The rows of one leg cost most of the gate drive's sign-off. One dead run on the
extracted ``half_bridge`` reads a netlist of about 49,000 resistors, solves
four operating points of about 30 s each and runs four windows, so it takes
about 4.5 core-minutes, and the eleven dead runs take about 50 core-minutes
against the 5 planned. The seventeen duty runs take about 23 against 7. No
two-core CI run was made for this change.
