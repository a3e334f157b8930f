PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ

.PHONY: all rtl layout layout-picture convert3 unit test sim crossings clean

all: rtl

# d_cosim loads the first root module of the .vvp, so the top is named
rtl: build/rtl/flocdc_ctrl.vvp

build/rtl/flocdc_ctrl.vvp: rtl/flocdc_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s flocdc_ctrl -o $@ $<

# integrator 1 drawn from the kit's PCells
layout: build/gds/int1.gds

build/gds/int1.gds: layout/int1.py
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/int1.py $@

# the committed picture in doc/, remade by hand after a layout change
layout-picture: build/gds/int1.gds
	$(PYTHON_EXE) layout/int1_png.py $< doc/int1-layout.png

# three-point conversion at one corner, its three conversions at once
convert3: rtl layout
	signoff sim signoff/flocdc.toml convert3 --corner $(CORNER)

# the controller's bench and reset test in Icarus, built in build/logic
logic:
	sh tb/run_logic.sh

# the controller through the stock OpenROAD flow, in build/flow
flow:
	flow/run.sh

unit:
	$(PYTHON) -m unittest discover -s tests -t .

# the Python tests, then every signoff configuration, whole (int1's needs its layout)
# The configurations run side by side, because int1's single-threaded DRC would otherwise wait
# for the whole-circuit conversions; make prints each log whole once its run has ended.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-run-%,$(CONFIGS))

test: rtl unit layout
	$(MAKE) --no-print-directory -j$(words $(CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

signoff-run-%:
	signoff run signoff/$*.toml

# one bench at one corner while designing: make sim BENCH=wakeup CORNER=slow
sim: rtl layout
	signoff sim signoff/flocdc.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: rtl layout
	$(PYTHON) crossings/run.py

clean:
	rm -rf build
