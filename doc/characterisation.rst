Characterisation of the SKY130 power switches
=============================================

This report gives the measured figures of the cell ``switch_leg`` on SKY130,
each with the run that made it. Unless a row says otherwise, the figures come
from a clean clone of commit 72b8b41 run as CI runs it, on two cores::

    CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

Sizing
------

``bridgesizer size designs/sky130.toml`` sizes the switches for 1.05 ohm of
devices per conducting path at the worst fitted corner, which is ss at 125 C for
both devices (R*W of 3021 ohm um for the nfet and 9072 ohm um for the pfet).

==================  ==============  ==============
quantity            high side       low side
==================  ==============  ==============
device              pfet_g5v0d10v5  nfet_g5v0d10v5
L                   0.5 um          0.5 um
finger width        28 um           28 um
array instances     14 x nf 36      8 x nf 36
total width         14,112 um       8,064 um
==================  ==============  ==============

The finger width is bound by the 15 um tap distance, because the taps stand in
a ring around each array instance. The gate's poly RC would allow 48 um and the
model bins 1010 um.

Path resistance
---------------

The ron bench places two ``switch_leg`` cells as the two legs of the bridge,
drives the gates from ideal sources and forces 80 mA through each conducting
path in turn. signoff runs it on the RC-extracted layout at every corner. Both
paths print the same value, because the legs are identical.

=========  ==========  =========  =========  ==========  ===========  =======
corner     prediction  path       high side  low side    limit        margin
=========  ==========  =========  =========  ==========  ===========  =======
tt         0.980 ohm   0.958 ohm  0.597 ohm  0.361 ohm   1.5 ohm      0.542
ss_hot     1.243 ohm   1.223 ohm  0.751 ohm  0.472 ohm   1.5 ohm      0.277
ff_cold    0.810 ohm   0.786 ohm  0.488 ohm  0.298 ohm   1.5 ohm      0.714
=========  ==========  =========  =========  ==========  ===========  =======

The prediction is the fitted device resistance plus the wiring allowance of the
sizing (1.40 ohm less 1.05 ohm) divided by the largest metal factor k (1.554,
met5), which is the share of the allowance that the extraction sees at typical
sheet resistance. ``bridgesizer compare designs/sky130.toml`` prints the table
with every side and corner, and marks a prediction more than 20% off as a
miss. None is.

On the schematic netlist, with no wiring, ``signoff sim
signoff/hbridge_sky130.toml ron --schematic`` gives 0.747, 1.009 and 0.577 ohm
at tt, ss_hot and ff_cold, against 0.755, 1.017 and 0.585 ohm predicted from the
fit.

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

=========================================  ==========
figure                                     value
=========================================  ==========
path at ss_hot, wiring times k             1.360 ohm
limit                                      1.5 ohm
margin                                     0.140 ohm
own extraction against signoff's, tt       0.962 against 0.958 ohm (+0.42%)
=========================================  ==========

The own extraction leaves Magic's resistor networks unsimplified (622,312
resistors against the 34,972 of signoff's netlist), because Magic's
simplification took over 20 minutes on this cell.

Layout
------

The cell measures 35,412 um2 (signoff's LVS figure ``switch_leg.area_um2``). The
extraction holds 792 devices (one per finger) and 34,972 resistors. At tt the
wiring adds 0.21 ohm to the path, about 22%, and roughly 0.09 ohm of that is
the contact resistance of the generator's licon columns, which the straps
cannot reduce.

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
   * - signoff run with both faults, eight cores (the CI command without
       taskset, commit bc00180)
     - 4.3 min wall, 6.8 core-minutes
   * - signoff run with both faults, two cores
     - 6.4 min wall
   * - wire corner, two cores
     - 11.4 min wall
   * - whole CI run, two cores
     - 18.7 min wall, 29.0 core-minutes of user time
   * - one carrier period of the extracted legs at tt (``make benchmark
       KIT=sky130``, commit 72b8b41)
     - 1.48 core-minutes of ngspice (aim 1.5)

The benchmark drives two ``switch_leg`` cells at 250 kHz into the Butterworth
filter and 32 ohm from the filter's periodic state, at the duty for 100 mW. It
read the netlist in 11.2 s and spent 77.4 s in analysis (604 time points), and
it delivered 99.85 mW with 3.27 mW lost in the switches over the period.
