CONFIG := signoff/bowcap.toml
CORNERS := tt_27_1v80 ss_125_1v62 ss_m40_1v62 ff_m40_1v98
SIM := signoff sim $(CONFIG)
RUNS := doc/runs
REVIEW := build/review
PYTHON_EXE ?= /opt/eda/bin/python3
CROSSING_NAMES := ff_125_1v62_high ff_125_1v62_low ss_125_1v62_low ff_m40_1v98_high ss_m40_1v98 tt_125_1v62 tt_m40_1v98
comma := ,
empty :=
space := $(empty) $(empty)
CROSSINGS := $(subst $(space),$(comma),$(CROSSING_NAMES))
XSIM := signoff sim signoff/crossings.toml

.PHONY: all cosim curves flow logic-bench logic-reset model-params review-cal-samples review-iip3-levels review-schematic layout layout-plot extract extract-rc resistances run test deps pytest signoff pending lint clean plots record crossings \
	review review-zin review-t0 review-comparator review-cpu review-midscale \
	review-match-mismatch review-headroom review-crossing-samples review-rc

all: cosim

cosim:
	$(MAKE) -C rtl

lint:
	$(MAKE) -C rtl lint

# the stock OpenROAD flow on the calibration logic, slow and fast corners (doc/notes/logic-flow.md)
flow:
	python3 flow/run

# the self-checking logic bench around the model, and the Icarus reset test (doc/notes/logic-bench.md)
logic-bench:
	python3 tests/logic/run.py logic

logic-reset:
	python3 tests/logic/run.py reset

# the model bench at the four corners; its parameter files are kept in model/params for the logic
# bench, and its figures in doc/runs/model.txt
model-params: cosim extract
	@mkdir -p model/params $(RUNS)
	@for corner in $(CORNERS); do \
		$(SIM) model --corner $$corner --out build/model/$$corner > build/model_$$corner.log 2>&1 \
			|| { cat build/model_$$corner.log; exit 1; }; \
		cp build/model/$$corner/spec/model/$$corner/model.params model/params/$$corner.params || exit 1; \
	done
	@for corner in $(CORNERS); do \
		echo "== model $$corner"; cat build/model/$$corner/spec/model/$$corner/command.log; \
	done > $(RUNS)/model.txt

# lna_core drawn; then extracted by signoff, with its fingers and mim units merged for simulation
layout:
	$(PYTHON_EXE) layout/lna_core.py

# the datasheet's picture of the core
layout-plot: layout
	$(PYTHON_EXE) layout/render.py

extract: layout
	signoff extract layout/extract.toml lna_core
	python3 layout/merge_fingers.py build/extracted/lna_core.spice build/extracted/lna_core_merged.spice

# the same drawing extracted with the resistance of its wiring, and the path resistances read from it;
# signoff extract writes one file name, so the resistance netlist is moved aside, and Magic's node
# file of that run, which places the nodes, is kept beside it
extract-rc: layout
	signoff extract layout/extract_rc.toml lna_core
	mv build/extracted/lna_core.spice build/extracted/lna_core_rc.spice
	cp build/signoff/extract_rc.extract.lna_core/cells/lna_core/rc/flat.res.ext build/extracted/lna_core_rc.res.ext

resistances: extract-rc
	python3 layout/path_resistance.py build/extracted/lna_core_rc.spice build/extracted/lna_core_rc.res.ext \
		build/gds/lna_core.pieces

# the rf bench at tt_27_1v80 and ss_125_1v62 on the resistance extraction and on the merged
# capacitance-only one, their differences against the budget, and the path resistances; both
# extractions write build/extracted/lna_core.spice, so they run one after the other
review-rc: cosim
	$(MAKE) extract-rc
	$(MAKE) extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; python3 layout/review_rc.py layout/review_rc.toml build/extracted/lna_core_rc.spice \
		build/extracted/lna_core_rc.res.ext build/gds/lna_core.pieces build/extracted/lna_core_merged.spice \
		$(REVIEW)/rc | tee $(RUNS)/rc.txt

# the macro bench at the typical corner
run: cosim extract
	$(SIM) macro --corner tt_27_1v80

# python packages that the measurement code and its tests import
deps:
	python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir scikit-rf scipy pytest

pytest: deps cosim
	python3 -m pytest -q tests

signoff: cosim extract
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: deps pytest signoff pending

# review runs, too long for CI; each writes its figures, failures too, under doc/runs, and
# fails when a run fails
review: review-zin review-t0 review-comparator review-cpu review-midscale review-match-mismatch review-headroom review-iip3-levels review-rc

review-%: SHELL := /bin/bash

# one review run: $(1) is the command, $(2) its log, $(3) the lines to drop; a failed run keeps its whole log
review_run = if $(1) > $(2) 2>&1; then grep -v $(3) $(2) || true; else status=1; cat $(2); echo "FAILED: $(1)"; fi

review-zin: extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; for corner in $(CORNERS); do \
		echo "== zin $$corner"; \
		$(call review_run,$(SIM) zin --corner $$corner --schematic --out $(REVIEW)/zin,$(REVIEW)/zin.log,'^row '); \
	done; exit $$status ) | tee $(RUNS)/zin.txt

review-t0: cosim extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; for corner in $(CORNERS); do \
		echo "== t0 $$corner"; \
		$(call review_run,$(SIM) t0_corners --corner $$corner --out $(REVIEW)/t0,$(REVIEW)/t0.log,'^row '); \
	done; echo "== t0 tt_27_1v80, 20 samples"; \
	$(call review_run,$(SIM) t0_corners --corner tt_27_1v80 --samples 20 --out $(REVIEW)/t0,$(REVIEW)/t0.log,'^row '); \
	exit $$status ) | tee $(RUNS)/t0.txt

review-comparator: extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; for corner in tt_27_1v80 ss_m40_1v62 ff_m40_1v98; do \
		echo "== comparator $$corner, 20 samples"; \
		$(call review_run,$(SIM) comparator --corner $$corner --samples 20 --out $(REVIEW)/comparator,$(REVIEW)/comparator.log,'^row '); \
	done; exit $$status ) | tee $(RUNS)/comparator.txt

# cpu time of one run of each bench at the typical corner, children included
review-cpu: cosim extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; for bench in rf stability cal power twotone macro startup; do \
		if /usr/bin/time -f "$$bench cpu_s = %U user, %S sys, %e wall" \
			$(SIM) $$bench --corner tt_27_1v80 --samples 0 --out $(REVIEW)/cpu_$$bench > $(REVIEW)/cpu_$$bench.log 2>&1; then \
			tail -n 1 $(REVIEW)/cpu_$$bench.log; \
		else status=1; grep -v '^row \|^Not a sign-off' $(REVIEW)/cpu_$$bench.log; echo "FAILED: $$bench"; fi; \
	done; exit $$status ) | tee $(RUNS)/cpu.txt

# datasheet figures at the reset code, without calibration
review-midscale: cosim extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; for corner in $(CORNERS); do \
		echo "== rf_midscale $$corner"; \
		$(call review_run,$(SIM) rf_midscale --corner $$corner --out $(REVIEW)/midscale_rf,$(REVIEW)/midscale_rf.log,'^row \|^Not a sign-off'); \
	done; \
	for bench in twotone_midscale power_midscale; do \
		echo "== $$bench tt_27_1v80"; \
		$(call review_run,$(SIM) $$bench --corner tt_27_1v80 --out $(REVIEW)/midscale_$$bench,$(REVIEW)/midscale_$$bench.log,'^row \|^Not a sign-off'); \
	done; exit $$status ) | tee $(RUNS)/midscale.txt

# rf figures over 20 mismatch samples at the typical corner, each with its own calibration
review-match-mismatch: cosim extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; echo "== rf tt_27_1v80, 20 samples"; \
		$(call review_run,$(SIM) rf --corner tt_27_1v80 --samples 20 --out $(REVIEW)/match_mismatch,$(REVIEW)/match_mismatch.log,'^row '); \
	exit $$status ) | tee $(RUNS)/match-mismatch.txt

# saturation margins at the held code and 8 codes either side, at the slow corners and the crossings
HEADROOM_CORNERS := ss_m40_1v62 ss_125_1v62

review-headroom: extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; for corner in $(HEADROOM_CORNERS) $(CROSSING_NAMES); do \
		case " $(CROSSING_NAMES) " in *" $$corner "*) config=signoff/crossings.toml;; *) config=$(CONFIG);; esac; \
		echo "== headroom $$corner"; \
		$(call review_run,signoff sim $$config headroom --corner $$corner --schematic --out $(REVIEW)/headroom,$(REVIEW)/headroom.log,'^row \|^Not a sign-off'); \
		cat $(REVIEW)/headroom/spec/headroom/$$corner/command.log 2>/dev/null; \
	done; exit $$status ) | tee $(RUNS)/headroom.txt

# the tables of the last `signoff run` of each configuration, into doc/runs; a partial run is refused
export VERDICT := import json, sys; report = json.load(open(sys.argv[1])); \
	partial = report.get("not_run") or report.get("early"); \
	sys.exit("%s: a partial run (--only or --early)" % sys.argv[1]) if partial else print(report["verdict"])

record:
	@mkdir -p $(RUNS)
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		for file in report.json spec/table.md spec/values.csv; do \
			test -s build/signoff/$$name/$$file || { echo "no build/signoff/$$name/$$file: run signoff run $$config first"; exit 1; }; \
		done; \
		verdict=$$(python3 -c "$$VERDICT" build/signoff/$$name/report.json) || exit 1; \
		{ echo "Made by \`signoff run $$config\`, verdict $$verdict."; echo; cat build/signoff/$$name/spec/table.md; } > $(RUNS)/$$name.table.md; \
		{ echo "# made by signoff run $$config, verdict $$verdict"; cat build/signoff/$$name/spec/values.csv; } > $(RUNS)/$$name.values.csv; \
		echo "$(RUNS)/$$name.table.md, $(RUNS)/$$name.values.csv"; \
	done

# each block's shortest bench once at every crossing of the ranges, all crossings at once; zin and
# headroom probe devices by their schematic names, so they run on the schematic
crossings: SHELL := /bin/bash
crossings: cosim extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; for bench in rf stability cal startup zin t0 comparator headroom; do \
		case $$bench in zin|headroom) view=--schematic;; *) view=;; esac; \
		echo "== $$bench at the crossings $$view"; \
		if $(XSIM) $$bench --corner $(CROSSINGS) --samples 0 -j 7 $$view --out $(REVIEW)/crossings > $(REVIEW)/crossings.log 2>&1; \
		then grep -v '^row ' $(REVIEW)/crossings.log || true; \
		else status=1; cat $(REVIEW)/crossings.log; echo "FAILED: $$bench at the crossings"; fi; \
	done; exit $$status ) | tee $(RUNS)/crossings.txt

# the held code and calibration error over 20 mismatch samples at every crossing
review-crossing-samples: SHELL := /bin/bash
review-crossing-samples: cosim extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; \
		if $(XSIM) cal --corner $(CROSSINGS) --samples 20 -j 8 --out $(REVIEW)/crossing-samples > $(REVIEW)/crossing-samples.log 2>&1; \
		then grep -v '^row ' $(REVIEW)/crossing-samples.log || true; \
		else status=1; cat $(REVIEW)/crossing-samples.log; echo "FAILED: cal at the crossings, 20 samples"; fi; \
	exit $$status ) | tee $(RUNS)/crossing-samples.txt

# the datasheet's curves at the four corners: s-parameters and NF against frequency at the held code
curves: cosim extract
	@for corner in $(CORNERS); do \
		$(SIM) rf_curves --corner $$corner --out $(REVIEW)/curves_$$corner || exit 1; \
	done

# held code and replica error over 5 mismatch samples at the four corners, for the datasheet
review-cal-samples: cosim extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; \
		if $(SIM) cal --corner $(subst $(space),$(comma),$(CORNERS)) --samples 5 -j 8 --out $(REVIEW)/cal-samples > $(REVIEW)/cal-samples.log 2>&1; \
		then grep -v '^row ' $(REVIEW)/cal-samples.log || true; \
		else status=1; cat $(REVIEW)/cal-samples.log; echo "FAILED: cal at the corners, 5 samples"; fi; \
		for corner in $(CORNERS); do for sample in 1 2 3 4 5; do \
			log=$(REVIEW)/cal-samples/spec/cal/$${corner}_sample_$$sample/command.log; \
			if [ -f $$log ]; then echo "cal $$corner sample $$sample: $$(paste -sd, $$log | sed 's/ = /=/g; s/,/, /g')"; \
			else status=1; echo "FAILED: no $$log"; fi; \
		done; done; \
	exit $$status ) | tee $(RUNS)/cal-samples.txt

# the rf, stability, cal and model benches with the schematic of lna_core in place of its extraction
review-schematic: cosim
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; \
		if $(SIM) rf rf_midscale stability cal model --schematic --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 4 --out $(REVIEW)/schematic > $(REVIEW)/schematic.log 2>&1; \
		then cat $(REVIEW)/schematic.log; \
		else status=1; cat $(REVIEW)/schematic.log; echo "FAILED: the schematic runs"; fi; \
	exit $$status ) | tee $(RUNS)/schematic.txt

# datasheet plots from make curves, doc/runs/model.txt and doc/runs/cal-samples.txt
plots:
	python3 doc/plots/make_plots.py

clean:
	rm -rf build

# iip3 and im3 slope from -55 to -25 dbm a tone after one calibration, at the typical corner
review-iip3-levels: cosim extract
	@mkdir -p $(RUNS) $(REVIEW)
	@set -o pipefail; ( status=0; for corner in tt_27_1v80; do \
		echo "== twotone_levels $$corner"; \
		$(call review_run,$(SIM) twotone_levels --corner $$corner --out $(REVIEW)/iip3_levels,$(REVIEW)/iip3_levels.log,'^row \|^Not a sign-off'); \
		cat $(REVIEW)/iip3_levels/spec/twotone_levels/$$corner/command.log 2>/dev/null; \
	done; exit $$status ) | tee $(RUNS)/iip3-levels.txt
