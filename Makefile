# Chimla: the jobs a designer runs. Python drives ngspice, Magic, netgen and KLayout.
PY      ?= .venv/bin/python
CHIMLA  ?= .venv/bin/chimla
RUNS    ?= 200
SEED    ?= 1
CORNER  ?= tt
export PDK_ROOT ?= /opt/pdk

.PHONY: venv size bench test unmet mc signoff compare perf clean

venv: .venv/.done
.venv/.done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e '.[test]'
	touch $@

size: venv
	$(CHIMLA) size --spec spec/mlsa.yaml

bench: venv
	$(CHIMLA) bench decide --topology all

# -rA: every test's printed tables in the log; the JUnit report tells `chimla unmet` which brief items passed
test: venv
	$(PY) -m pytest -q -rA --junitxml=build/junit.xml

unmet: venv
	$(CHIMLA) unmet

mc: venv
	$(CHIMLA) mc --runs $(RUNS) --seed $(SEED) --corner $(CORNER)

compare: venv
	$(CHIMLA) compare --out report/

perf: venv
	$(PY) scripts/bench_perf.py --out report/perf.md

signoff: venv
	$(CHIMLA) layout --topology all --signoff

clean:
	rm -rf build
