PYTHON ?= python3

.PHONY: datasheet-tables datasheet-plots datasheet-test

# the commit and date name the CI run; by default the checked-out commit and the report's own date
DATASHEET_COMMIT ?= $(shell git rev-parse --short=7 HEAD)
DATASHEET_DATE ?= $(shell date -u -r $(REPORT) +%Y-%m-%d 2>/dev/null)

datasheet-tables:
	@test -n "$(REPORT)" || { echo "datasheet-tables: give REPORT=path/to/report.json of the CI run"; exit 1; }
	$(PYTHON) doc/tables.py $(REPORT) --commit "$(DATASHEET_COMMIT)" --date "$(DATASHEET_DATE)"

# copies the bench plots of the same CI run into doc/img/ and draws those that no bench writes
datasheet-plots:
	@test -n "$(BUILD)" || { echo "datasheet-plots: give BUILD=path/to/build of the CI run"; exit 1; }
	$(PYTHON) doc/plots.py $(BUILD)

datasheet-test:
	$(PYTHON) -m pytest -q tests/test_doc_tables.py
