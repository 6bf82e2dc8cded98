# deltanoise

VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
JOBS ?= $(shell nproc)
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PYTHONDONTWRITEBYTECODE := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: install demo test extract thevenin signoff pending clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

extract: install
	deltanoise extract --jobs $(JOBS)

thevenin: extract
	deltanoise thevenin --corner $(CORNER) --jobs $(JOBS)

demo: thevenin

signoff: extract
	signoff run signoff/deltanoise.toml

pending: install
	$(PYTHON) -m deltanoise.pending signoff/pending

test: install
	$(PYTHON) -m pytest -v tests
	$(MAKE) extract
	status=0; signoff run signoff/deltanoise.toml || status=1; \
	$(PYTHON) -m deltanoise.pending signoff/pending || status=1; \
	exit $$status

clean:
	rm -rf build
