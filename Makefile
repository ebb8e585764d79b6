DESIGN ?= specs/first_sizing.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
# the checkout comes first on the path, so a patched copy runs its own code
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
CELL := jerboa_mixer

.PHONY: all install views test check check-guard clean

all: views

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

views: install
	$(RUN) -m jerboa.build --design $(DESIGN) --out build

test: install
	$(RUN) -m pytest -q

check-guard: views
	$(RUN) -m jerboa.checks guard build/gds/$(CELL).gds $(CELL)

check: test views
	signoff run signoff/jerboa_rx.toml

clean:
	rm -rf build
