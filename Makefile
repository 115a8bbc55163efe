# caelum-bridge

PYTHON ?= python3
CORNER ?= typical

.PHONY: all deps build test tables divider-study codes plots blocks txblocks rxblocks lane signoff clean

all: build test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: deps
	$(PYTHON) -m compileall -q measure model benches design
	$(PYTHON) -m model.channel --spice build/channel.spice

test: deps build
	$(PYTHON) -m pytest tests -q

tables:
	$(PYTHON) design/tables.py

divider-study:
	$(PYTHON) design/divider_study.py

codes:
	$(PYTHON) design/choose_codes.py

plots:
	$(PYTHON) -m model.plot_channel
	$(PYTHON) design/plot_eye.py

blocks txblocks rxblocks lane: deps build
	signoff sim signoff/lane.toml $@ --corner $(CORNER)

signoff:
	signoff run signoff/lane.toml

clean:
	rm -rf build
