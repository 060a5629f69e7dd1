VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

GDS := build/gds/noar_core.gds
EXTRACTED := build/extracted/noar_core.spice
OSDI := build/model/noar_lna.osdi
LEF := build/lef/noar_core.lef

.PHONY: all gds extracted model tt test rules sweep design design-current rfmode layout-png records touchstone plots lef clean

all: $(VENV)/installed gds extracted model lef

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# the drawn core, from its klayout script and the kit's PCells
gds: $(GDS)

$(GDS): layout/noar_core.py $(VENV)/installed
	$(PYTHON) layout/noar_core.py

# the simulation view: magic's netlist of the drawn core with its wiring, which the schematic lacks. Magic cannot
# extract the esd diodes, so it sees only their metal and their instances are added (layout/extracted.py)
extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) layout/extracted.py signoff/noar_core.toml $(wildcard circuits/noar_*.sp) $(VENV)/installed
	$(PYTHON) layout/extracted.py

# the verilog-a model, compiled for ngspice
model: $(OSDI)

$(OSDI): model/noar_lna.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the abstract for the level above: a pin on each port's labelled metal, the rest of the metal as obstruction
lef: $(LEF)

$(LEF): $(GDS) layout/lef.py circuits/noar_core.sp $(VENV)/installed
	$(PYTHON) layout/lef.py $(GDS) $@

# the project's own latch-up and wide-metal spacing measurement
rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

# the benches of both gain modes at the typical corner on the extracted core, one run a core; the GAIN-edge decks
# take longer than all of these together and are left to make test
TT_BENCHES := sp noise startup function twotone loop model lowgain lowgain_noise lowgain_twotone
CORES := $(shell nproc)

tt: all
	signoff sim signoff/noar.toml $(TT_BENCHES) --corner tt --samples 0 -j $(CORES) --out build/tt

# sign-off of the drawn core and of the whole block, the touchstone files, the layout rules, the open items,
# then the measurement tests; pending is printed whatever the verdict
test: all
	status=0; \
	signoff run signoff/noar_core.toml || status=1; \
	signoff run signoff/noar.toml || status=1; \
	$(MAKE) --no-print-directory touchstone || status=1; \
	$(PYTHON) layout/rules.py $(GDS) || status=1; \
	echo "signoff/pending:"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no open items)"; fi; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

# picture of the drawn core for the documents
layout-png: $(GDS)
	$(PYTHON) layout/snapshot.py $(GDS) doc/layout.png --width 900

# noise figure and input match against C1 and LS, recorded in doc/sweeps
SWEEP_RUN := build/signoff/noar.sim.sweep_c1_ls/spec/sweep_c1_ls/tt

sweep: all
	signoff sim signoff/noar.toml sweep_c1_ls --corner tt --schematic --samples 0
	$(PYTHON) -m noar.sweep $(SWEEP_RUN) --points 36 --table doc/sweeps/c1_ls.csv --plot doc/sweeps/c1_ls.png \
	    --title "NF and S11 against C1 and LS, schematic at tt (make sweep)"

# gm1, the stack current and headroom of the schematic at the corners, the crossings and both supply ends
CROSSINGS := tt,ss_hot,ss_cold,ff_cold,ff_hot_low,ss_hot_lowres,ss_cold_lowres,ff_cold_highres

design: all
	@echo "schematic figures, not judged by any row"
	signoff sim benches/crossings.toml design --corner $(CROSSINGS) --schematic --samples 0 --out build/design/corners
	signoff sim signoff/noar.toml design --corner tt --schematic --samples 0 --at vdd=1.08,1.32 --out build/design/supply

# stack current of the extracted core at the corners and crossings, the table the start-up rows settle to
CURRENT_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot_low,ff_hot_high,ss_hot_lowres,ss_cold_lowres,ff_cold_highres

design-current: all
	signoff sim benches/crossings.toml current --corner $(CURRENT_CORNERS) --samples 0 -j 8 --out build/design/current
	$(PYTHON) -m noar.design_table build/design/current/spec --corners $(CURRENT_CORNERS) \
	    --out benches/design_current.csv --command "make design-current"

# design run, judged by no row: the extracted core beside copies with m1, m2 or both in the kit's rf mode, sp and
# noise in both gain modes at the corners and sp over mismatch at ss_cold, into doc/records/rfmode.csv and
# doc/records/rfmode_mismatch.csv
RFMODE_RUN := build/rfmode
CORNERS := tt,ss_hot,ss_cold,ff_cold

# signoff sim exits non-zero on a missed row, so its status is ignored and the compare refuses any figure that a
# run did not print. The old runs are removed first so that none of them can stand in.
rfmode: all
	rm -rf $(RFMODE_RUN)
	$(PYTHON) -m noar.rfmode rewrite $(EXTRACTED) --gate xinput_g1 --out $(RFMODE_RUN)/netlist/m1_rf/noar_core.spice
	$(PYTHON) -m noar.rfmode rewrite $(EXTRACTED) --gate g2 --out $(RFMODE_RUN)/netlist/m2_rf/noar_core.spice
	$(PYTHON) -m noar.rfmode rewrite $(EXTRACTED) --gate xinput_g1 --gate g2 --out $(RFMODE_RUN)/netlist/both_rf/noar_core.spice
	-signoff sim signoff/noar.toml sp noise lowgain lowgain_noise --corner $(CORNERS) --samples 0 -j $(CORES) \
	    --out $(RFMODE_RUN)/default
	-for combination in m1_rf m2_rf both_rf; do \
	    signoff sim benches/rfmode.toml sp noise lowgain lowgain_noise -D netlist=$(RFMODE_RUN)/netlist/$$combination/noar_core.spice \
	        --corner $(CORNERS) --samples 0 -j $(CORES) --out $(RFMODE_RUN)/$$combination; \
	done
	-signoff sim signoff/noar.toml sp --corner ss_cold --samples 20 -j $(CORES) --out $(RFMODE_RUN)/default_mismatch
	-signoff sim benches/rfmode.toml sp -D netlist=$(RFMODE_RUN)/netlist/both_rf/noar_core.spice \
	    --corner ss_cold --samples 20 -j $(CORES) --out $(RFMODE_RUN)/both_rf_mismatch
	$(PYTHON) -m noar.rfmode compare --run default=$(RFMODE_RUN)/default/spec --run m1_rf=$(RFMODE_RUN)/m1_rf/spec \
	    --run m2_rf=$(RFMODE_RUN)/m2_rf/spec --run both_rf=$(RFMODE_RUN)/both_rf/spec \
	    --samples default=$(RFMODE_RUN)/default_mismatch/spec --samples both_rf=$(RFMODE_RUN)/both_rf_mismatch/spec \
	    --out doc/records/rfmode.csv --samples-out doc/records/rfmode_mismatch.csv

# long records on the model beside the transistors in both gain modes, into doc/records: S21, S11 and NF across
# 2.3 to 2.6 GHz and both views' IIP3 at the corners, and two tones at tt from -60 to -20 dBm each in full gain (peak
# source voltage of each tone), 10 dB higher in low gain
RECORDS_RUN := build/records
TONES := 0.63246m,1.1247m,2m,3.5566m,6.3246m,11.247m,20m,35.566m,63.246m

records: all
	-signoff sim signoff/noar.toml model_twotone --corner $(CORNERS) --samples 0 -j 4 --out $(RECORDS_RUN)/corners
	-signoff sim signoff/noar.toml model_twotone --corner tt --samples 0 --at tone=$(TONES) -j $(CORES) --out $(RECORDS_RUN)/tones
	$(PYTHON) -m noar.records --corners $(RECORDS_RUN)/corners/spec/model_twotone --tones $(RECORDS_RUN)/tones/spec/model_twotone \
	    --out doc/records
	$(PYTHON) -m noar.cascade doc/records/gain_noise.csv --out doc/records/cascade.csv

# s-parameters of the extracted core at each corner in both gain modes, from the sp and lowgain runs of make test
SP_RUN := build/signoff/noar/spec/sp
LOWGAIN_RUN := build/signoff/noar/spec/lowgain

touchstone:
	for corner in tt ss_hot ss_cold ff_cold; do \
	    $(PYTHON) -m noar.touchstone $(SP_RUN)/$$corner/sp_wide.raw $(SP_RUN)/$$corner/sp_band.raw $(SP_RUN)/$$corner/sp_peak.raw \
	        --out build/touchstone/noar_$${corner}_full.s2p --corner $$corner --mode full \
	        --comment "NOAR extracted core with its coils, 50 ohm ports" || exit 1; \
	    $(PYTHON) -m noar.touchstone $(LOWGAIN_RUN)/$$corner/lowgain_wide.raw $(LOWGAIN_RUN)/$$corner/lowgain_band.raw \
	        $(LOWGAIN_RUN)/$$corner/lowgain_peak.raw $(LOWGAIN_RUN)/$$corner/lowgain_centre.raw \
	        --out build/touchstone/noar_$${corner}_low.s2p --corner $$corner --mode low \
	        --comment "NOAR extracted core with its coils, 50 ohm ports" || exit 1; \
	done

# datasheet plots from the runs of make test and the long records, the GAIN edge at ss_cold
STARTUP_RUN := build/signoff/noar/spec/startup
SWITCH_RUN := build/signoff/noar/spec/gain_switch_low

plots:
	$(PYTHON) -m noar.plots --sp-run $(SP_RUN) --lowgain-run $(LOWGAIN_RUN) --startup-run $(STARTUP_RUN) \
	    --switch-run $(SWITCH_RUN) --switch-corner ss_cold --records doc/records --spec signoff/noar.toml --out doc/plots \
	    --note "extracted core, signoff run signoff/noar.toml and make records"

clean:
	rm -rf build
