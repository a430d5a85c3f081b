# meetspec-bridgesizer: fit, size, build and sign off the output stage

KIT ?= sky130
PYTHON ?= python3
BUILD := build/$(KIT)
DESIGN := designs/$(KIT).toml
STAMP := build/.installed

.PHONY: all install fit size sweep build layout views test check-fit check-rings wire-corner window-check dead-full benchmark signoff paper clean

all: build

# Install the package and its Python dependencies once
$(STAMP):
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p $(HOME)/.xschem build
	touch $@

install: $(STAMP)

# Fit device constants to the kit's models (outside CI, about 25 core-minutes at most)
fit: $(STAMP)
	$(PYTHON) -m bridgesizer fit $(KIT)

# Size the stage from the committed fit
size: $(STAMP)
	$(PYTHON) -m bridgesizer size $(DESIGN) --out $(BUILD)/sizing.json

# Switch width against predicted efficiency and path resistance
sweep: $(STAMP)
	$(PYTHON) -m bridgesizer sweep $(DESIGN) --out $(BUILD)/sweep.csv

# Views and layout from the committed fit
build: size
	$(PYTHON) -m bridgesizer build $(DESIGN) --sizing $(BUILD)/sizing.json --out build

layout: size
	$(PYTHON) -m bridgesizer build $(DESIGN) --sizing $(BUILD)/sizing.json --out build --only layout

# Copy the freshly built views over the committed ones
views: build
	cp $(BUILD)/sizing.json data/$(KIT)/sizing.json
	cp $(BUILD)/cells/*.spice cells/$(KIT)/
	cp $(BUILD)/xschem/*.sch $(BUILD)/xschem/*.sym xschem/$(KIT)/
	cp $(BUILD)/benches/*.sp benches/$(KIT)/
	cp $(BUILD)/wiring/switch_leg.json data/$(KIT)/switch_leg_wiring.json

test: $(STAMP)
	$(PYTHON) -m pytest -q

# One point per device against the committed fit, and the model hash
check-fit: $(STAMP)
	$(PYTHON) -m bridgesizer fit $(KIT) --check

# Collector rings of the low-side arrays, and the guard rings of the logic corners clear of the switches,
# on the cells and on the whole block
check-rings: $(STAMP)
	$(PYTHON) -m bridgesizer.layout.rings collector $(BUILD)/gds/switch_leg.gds
	$(PYTHON) -m bridgesizer.layout.rings guard $(BUILD)/gds/half_bridge.gds
	$(PYTHON) -m bridgesizer.layout.rings collector $(BUILD)/gds/hbridge.gds
	$(PYTHON) -m bridgesizer.layout.rings guard $(BUILD)/gds/hbridge.gds

# Ron of the switch legs at ss_hot with each extracted resistor scaled by its layer's factor k; after
# signoff run, whose extracted switch_leg it compares with at tt
wire-corner: $(STAMP)
	$(PYTHON) -m bridgesizer.wirecorner --config signoff/hbridge_$(KIT).toml --corner ss_hot --cell switch_leg \
		--deck $(BUILD)/benches/ron_switches.sp \
		--signoff-netlist build/signoff/hbridge_$(KIT)/netlists/switch_leg.spice

# The dead bench's rising-edge window against a whole period with the real inductor, at tt (outside CI)
window-check: $(STAMP)
	signoff extract signoff/hbridge_$(KIT).toml half_bridge
	$(PYTHON) -m bridgesizer.windowcheck --config signoff/hbridge_$(KIT).toml --corner tt

# The dead bench's full pulse sweep, 0 to 20 ns in 0.5 ns steps, on the extracted leg (outside CI)
dead-full: $(STAMP)
	signoff sim signoff/hbridge_$(KIT).toml dead -D dead_deck=dead_full --corner $(or $(CORNER),tt) \
		--samples 0 --out build/signoff/dead_full_$(KIT)

# One carrier period of the extracted legs into the filter, in core-minutes
benchmark: $(STAMP)
	signoff extract signoff/hbridge_$(KIT).toml switch_leg
	$(PYTHON) -m bridgesizer.period --config signoff/hbridge_$(KIT).toml --corner tt

signoff: build
	signoff run signoff/hbridge_$(KIT).toml

paper: $(STAMP)
	$(PYTHON) -m bridgesizer paper

clean:
	rm -rf build
