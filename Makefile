# Set-up, the default job and the test command
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: run check

.venv/installed: pyproject.toml scripts/install
	scripts/install

run: .venv/installed
	.venv/bin/impedance-audit run

check: .venv/installed
	scripts/check
