# caelum-bridge

PYTHON ?= python3
# the Python that has the klayout module
PYTHON_EXE ?= python3
CORNER ?= typical
# pytest workers; every test runs in its own temporary folder
TEST_JOBS ?= 4

.PHONY: all deps build logic test tables divider-study codes plots layout blocks lane signoff clean \
	model-tables bathtub flow

all: build test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: deps logic layout
	$(PYTHON) -m compileall -q measure model benches design layout
	$(PYTHON) -m model.channel --spice build/channel.spice

RTL = $(wildcard rtl/*.sv)
# drawn CML core: one gdstk script a cell, each writes build/gds/CELL.gds
DRAWN = $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/kit.py layout/plot.py layout/rules.py,$(wildcard layout/*.py)))

layout: $(DRAWN)

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	$(PYTHON) $< $@

logic: build/logic/train

build/logic/train: $(RTL) rtl/bench/train_tb.sv
	mkdir -p build/logic
	verilator --binary --timing -j 2 -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-WIDTHTRUNC \
		-Wno-ZERODLY --timescale 1ns/1ps --top-module train_tb -Mdir build/logic/obj -o train \
		rtl/bench/train_tb.sv $(RTL)
	cp build/logic/obj/train $@

test: deps build
	$(PYTHON) -m pytest tests -q -n $(TEST_JOBS)

tables:
	$(PYTHON) design/tables.py

divider-study:
	$(PYTHON) design/divider_study.py

codes:
	$(PYTHON) design/choose_codes.py

plots:
	$(PYTHON) -m model.plot_channel
	$(PYTHON) design/plot_eye.py
	$(PYTHON) layout/plot.py
	$(PYTHON_EXE) flow/plot.py

model-tables:
	for corner in typical slow slow_cold fast; do $(PYTHON) -m model.tables $$corner || exit 1; done

bathtub:
	$(PYTHON) -m model.plot_bathtub --corner slow

# the logic of one die through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh finish

blocks lane: deps build
	signoff sim signoff/lane.toml $@ --corner $(CORNER)

signoff:
	signoff run signoff/lane.toml

clean:
	rm -rf build
