CONFIG := signoff/bowcap.toml
CORNERS := tt_27_1v80 ss_125_1v62 ss_m40_1v62 ff_m40_1v98
SIM := signoff sim $(CONFIG)
RUNS := doc/runs

.PHONY: all cosim run test deps pytest signoff pending lint clean plots \
	review review-zin review-t0 review-comparator review-cpu review-midscale

all: cosim

cosim:
	$(MAKE) -C rtl

lint:
	$(MAKE) -C rtl lint

# the macro bench at the typical corner
run: cosim
	$(SIM) macro --corner tt_27_1v80

# python packages that the measurement code and its tests import
deps:
	python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir scikit-rf pytest

pytest: deps cosim
	python3 -m pytest -q tests

signoff: cosim
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: deps pytest signoff pending

# review runs, too long for CI; each writes its figures, failures too, under doc/runs
review: review-zin review-t0 review-comparator review-cpu review-midscale

review-zin:
	@mkdir -p $(RUNS)
	@for corner in $(CORNERS); do \
		echo "== zin $$corner"; $(SIM) zin --corner $$corner 2>&1 | grep -v '^row \|not measured' ; \
	done | tee $(RUNS)/zin.txt

review-t0: cosim
	@mkdir -p $(RUNS)
	@( for corner in $(CORNERS); do \
		echo "== t0 $$corner"; $(SIM) t0 --corner $$corner 2>&1 | grep -v '^row \|not measured'; \
	done; echo "== t0 tt_27_1v80, 20 samples"; \
	$(SIM) t0 --corner tt_27_1v80 --samples 20 2>&1 | grep -v '^row \|not measured' ) | tee $(RUNS)/t0.txt

review-comparator:
	@mkdir -p $(RUNS)
	@for corner in tt_27_1v80 ss_m40_1v62 ff_m40_1v98; do \
		echo "== comparator $$corner, 20 samples"; \
		$(SIM) comparator --corner $$corner --samples 20 2>&1 | grep -v '^row \|not measured'; \
	done | tee $(RUNS)/comparator.txt

# cpu time of one run of each bench at the typical corner, children included
review-cpu: cosim
	@mkdir -p $(RUNS)
	@for bench in rf stability cal power twotone macro startup; do \
		/usr/bin/time -f "$$bench cpu_s = %U user, %S sys, %e wall" \
			$(SIM) $$bench --corner tt_27_1v80 --samples 0 --out build/cpu_$$bench > build/cpu_$$bench.log 2>&1 || echo "$$bench failed"; \
		tail -n 1 build/cpu_$$bench.log; \
	done 2>&1 | grep -v "^Not a sign-off" | tee $(RUNS)/cpu.txt

# datasheet figures at the reset code, without calibration
review-midscale: cosim
	@mkdir -p $(RUNS)
	@( for corner in $(CORNERS); do \
		echo "== rf_midscale $$corner"; $(SIM) rf_midscale --corner $$corner --out build/midscale_rf 2>&1 | head -n 1; \
	done; \
	for bench in twotone_midscale power_midscale; do \
		echo "== $$bench tt_27_1v80"; $(SIM) $$bench --corner tt_27_1v80 --out build/midscale_$$bench 2>&1 | head -n 1; \
	done ) | tee $(RUNS)/midscale.txt

plots:
	python3 doc/plots/make_plots.py

clean:
	rm -rf build
