CORNER ?= tt
CODE ?= 8
WIDTH ?= 10
JOBS ?= 4
COUNTS ?=
PRR ?= 2e6
PULSES ?= 32

BASE_PYTHON ?= /usr/bin/python3
PYTHON := .venv/bin/python
CONFIG := signoff/scuwa.toml
CONFIGS := signoff/scuwa.toml signoff/delay_block.toml
SIM := signoff sim $(CONFIG)

.PHONY: all tx testmode trim spectrum fits datasheet tables fit-k sweep crossings plot layout test pytest signoff clean

all: test

$(PYTHON): requirements.txt
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $(PYTHON)

# whole transmitter from the trigger pin to 50 ohm
tx: $(PYTHON) layout
	$(SIM) tx --corner $(CORNER) --at code=$(CODE) | $(PYTHON) scripts/show_tx.py --width $(WIDTH)

# ring frequency in test mode
testmode: $(PYTHON) layout
	$(SIM) testmode --corner $(CORNER) --at code=$(CODE)

# production trim on the transistor ring, or from tester counts in COUNTS
trim: $(PYTHON) layout
ifeq ($(COUNTS),)
	$(SIM) trim --corner $(CORNER)
else
	$(PYTHON) scripts/trim_counts.py $(COUNTS)
endif

# spectrum of a long pulse train on the model, from the committed fit of CORNER at its trimmed code
spectrum: $(PYTHON)
	$(PYTHON) scripts/spectrum.py --prr $(PRR) --pulses $(PULSES) --corner $(CORNER) $(if $(filter command line,$(origin CODE)),--code $(CODE))

# model fits of the last sign-off run, copied into model/fit_CORNER.svh
fits:
	for corner in tt ss ss_hot ff; do cp build/signoff/scuwa/spec/model/$$corner/fit.svh model/fit_$$corner.svh || exit 1; done

# tables and plots of doc/datasheet.md from the last sign-off run, which NAME names; run make fits first
# the spectrum plot is titled for 2 MHz at tt, so it is made there whatever PRR and CORNER say
datasheet: $(PYTHON)
	test -n "$(NAME)" || { echo "make datasheet needs NAME, the sign-off run's name"; exit 1; }
	$(PYTHON) scripts/spectrum.py --prr 2e6 --pulses $(PULSES) --corner tt
	$(PYTHON) scripts/datasheet_tables.py --name "$(NAME)"
	$(PYTHON) scripts/plot_datasheet.py --name "$(NAME)" --spectrum build/spectrum/spectrum_tt.csv

tables: $(PYTHON)
	$(PYTHON) scripts/tables.py -j $(JOBS)

# ratio of centre to ring frequency at tt, written to tables/k_ratio.txt
fit-k: $(PYTHON)
	$(PYTHON) scripts/fit_k.py

# delay block and ring at the code extremes, for the records in doc/design_notes.md
sweep: $(PYTHON) layout
	$(SIM) delay_block --corner tt,ss,ss_hot,ff
	for code in 0 15; do for corner in ss ff; do $(SIM) testmode --corner $$corner --at code=$$code; done; done

# each block's shortest bench at the corner crossings, for the records in doc/design_notes.md
crossings: $(PYTHON) layout
	$(PYTHON) scripts/crossings.py -j $(JOBS)

# gds of the delay stage, build/layout/delay_block.gds
layout: $(PYTHON)
	$(PYTHON) scripts/layout_delay_block.py

# pulse and spectrum at tt from the last sign-off run
plot: $(PYTHON)
	$(PYTHON) scripts/plot_pulse.py build/signoff/scuwa/spec/tx/tt --out doc/pulse_tt.png

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON) layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build .pytest_cache
