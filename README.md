# meetspec-bridgesizer

meetspec-bridgesizer sizes, draws and characterises the output stage of a bridge-tied class-D earpiece driver: a 3.3 V H-bridge, its tapered gate drivers, a non-overlap generator and a level shifter from the logic rail. You give it the output power, the load, the carrier frequency, the rails, the temperature range and the efficiency target in a design file, beside the specification's corners (designs/sky130.toml). It fits device constants to ngspice sweeps of the kit's own models, sizes the stage from the equations of the hearing-aid paper, and writes the schematic, the netlist, the testbenches and the layout.

The stage is built on SKY130 first. This tree holds the whole SKY130 block `hbridge`: two legs `half_bridge`, each with its input inverters, level shifter, non-overlap generator and tapers around the power switches `switch_leg`, and one rail monitor `rail_monitor` that holds both legs idle while the logic rail is absent. The efficiency, idle, jitter and device-voltage benches, the views and the SG13G2 stage follow, and signoff/pending lists every part not yet built.

## Setting up a fresh machine

Two commands, from the repository's root. The first builds the SKY130 stage from designs/sky130.toml (it installs the Python package, sizes the stage from the committed device fit, and writes the netlist, the schematic, the benches and the layout into build/sky130/):

    make build KIT=sky130

The second passes the tests:

    make test

Both expect the machine's EDA tools on PATH (ngspice, Magic, Netgen, KLayout, xschem) and the kit in $PDK_ROOT/sky130A. The Python package needs numpy, scipy, pandas, jinja2 and klayout, and the tests need pytest; `make install` (which both commands call) installs them with pip.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It judges the layout (DRC, LVS, extraction) and re-runs every row of the specification on the extracted netlist at each corner:

    signoff run signoff/hbridge_sky130.toml

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason. CI runs the whole sign-off on what it has just built and prints the pending list.

## Verbs

| command | what it does |
|---|---|
| `bridgesizer fit sky130` | ngspice sweeps of the four device types at each corner and temperature, into data/sky130/device_fit.csv (outside CI) |
| `bridgesizer fit sky130 --check` | re-simulates one point per device and checks the model hash of the committed table |
| `bridgesizer paper` | the hearing-aid paper's worked example, ramp current, taper and filter |
| `bridgesizer size designs/sky130.toml` | budgets, wiring factors, switch sizes derived from the specification's inputs (with the row that binds the width), the gate drive's sizes with their predicted dead times, delays, duty errors and driver power, and the rail monitor's sizes with its predicted trip and release points, printed and written as JSON |
| `bridgesizer sweep designs/sky130.toml` | switch width and area against predicted efficiency and path resistance at the worst corner, with the design's point marked, printed and written as CSV |
| `bridgesizer build designs/sky130.toml` | schematics, netlists, benches, the layouts of `switch_leg`, `half_bridge`, `hbridge`, `level_shifter` and `rail_monitor`, and the ledger of the drawn wiring |
| `bridgesizer compare designs/sky130.toml` | predicted against simulated figures, from the last sign-off run |

The Makefile strings them together (`make fit`, `make sweep`, `make build`, `make views`, `make check-rings`, `make wire-corner`, `make window-check`, `make dead-full`, `make benchmark`, `make signoff`, each with KIT=sky130). `make check-rings` holds the collector rings and guard rings of the built cells and of the whole block, and `make wire-corner` reads the tt figure of the last `signoff run`, so it runs after it. `make window-check` compares the dead bench's rising-edge window with a whole period of the same edge, and `make dead-full` runs the dead bench's full pulse sweep; both run outside CI. `make views` copies freshly built netlists, schematics, benches and sizing over the committed ones, and the sign-off's rebuilt check holds the committed copies to the built ones.

## Documents

doc/stage.rst describes the stage and its blocks, with the rules that bind the blocks not built yet. doc/characterisation.rst gives the measured figures of the SKY130 switches and gate drive, each with the run that made it. doc/design_review.rst lists the review findings and the test or run that covers each.
