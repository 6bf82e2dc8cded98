# deltanoise

VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
JOBS ?= $(shell nproc)
NET ?= tests/cases/victim_2agg.yaml
POINTS ?= 120
SEED ?= 7
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PYTHONDONTWRITEBYTECODE := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: install demo test extract thevenin sample predict fit signoff pending benchmark clean

install: $(VENV)/installed

# Ask the registry for the project's own dependencies only
# Link the work tree with a .pth file and a script, which needs neither setuptools (gone from venvs of 3.12 on) nor the registry
$(VENV)/installed: pyproject.toml Makefile
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -c "import tomllib; project = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
		print('\n'.join(project['dependencies'] + project['optional-dependencies']['test']))" > $(VENV)/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	$(PYTHON) -c "import pathlib, sysconfig; pathlib.Path(sysconfig.get_path('purelib'), 'deltanoise.pth').write_text('$(CURDIR)\n')"
	printf '#!%s\nimport sys\nfrom deltanoise.cli import main\nsys.exit(main())\n' "$(abspath $(PYTHON))" > $(VENV)/bin/deltanoise
	chmod +x $(VENV)/bin/deltanoise
	touch $@

extract: install
	deltanoise extract --jobs $(JOBS)

thevenin: extract
	deltanoise thevenin --corner $(CORNER) --jobs $(JOBS)

sample: extract
	deltanoise sample --net $(NET) --corner $(CORNER) --n $(POINTS) --seed $(SEED) --jobs $(JOBS)

predict: sample
	deltanoise predict --net $(NET) --corner $(CORNER) --n $(POINTS) --seed $(SEED) --jobs $(JOBS)
	deltanoise report

fit: sample
	deltanoise fit --net $(NET) --corner $(CORNER) --n $(POINTS) --seed $(SEED) --jobs $(JOBS)

demo: thevenin predict

signoff: extract
	signoff run signoff/deltanoise.toml

pending: install
	$(PYTHON) -m deltanoise.pending signoff/pending

# Run one step of the tests and print its time, keeping its exit status
timed = (start=$$(date +%s); $(2); status=$$?; echo "=== step $(1): $$(( $$(date +%s) - start )) s"; exit $$status)

test: install
	@$(call timed,unit tests,$(PYTHON) -m pytest -v -m "not cells" tests)
	@$(call timed,cell tests,$(PYTHON) -m pytest -v -m cells tests)
	@$(call timed,extraction,deltanoise extract --jobs $(JOBS))
	@$(call timed,driver models,deltanoise thevenin --corner tt --jobs $(JOBS) && deltanoise thevenin --corner ss --jobs $(JOBS) \
		&& deltanoise thevenin --corner ff --jobs $(JOBS))
	@$(call timed,sample,deltanoise sample --net tests/cases/victim_2agg.yaml --corner tt --n 120 --seed 7 --jobs $(JOBS))
	@$(call timed,fit,deltanoise fit --net victim_2agg --corner tt --n 120 --seed 7 --jobs $(JOBS))
	@status=0; \
	$(call timed,signoff,signoff run signoff/deltanoise.toml) || status=1; \
	$(PYTHON) -m deltanoise.pending signoff/pending || status=1; \
	exit $$status

benchmark: extract
	$(PYTHON) benchmarks/liberty_store.py
	$(PYTHON) benchmarks/warm_sample.py --jobs $(JOBS)

clean:
	rm -rf build
