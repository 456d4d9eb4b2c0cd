DATASHEET_DIR := tools/datasheet
DATASHEET_WORK := $(BUILD)/datasheet

.PHONY: datasheet test-datasheet

# Outside CI, because it reads the wire-load study's records. It stops, and leaves the datasheet
# as it was, on any missing record, figure or plot.
datasheet: doc/deemph_ss.png
	python3 $(DATASHEET_DIR)/datasheet.py --out doc/datasheet.rst

doc/deemph_ss.png: runs/deemph_ss.txt $(DATASHEET_DIR)/datasheet.py $(DATASHEET_DIR)/deemph.gp
	python3 $(DATASHEET_DIR)/datasheet.py --plot-deemph $@ --record runs/deemph_ss.txt --work $(DATASHEET_WORK)

test-datasheet:
	PYTHONDONTWRITEBYTECODE=1 DATASHEET_SCRATCH=$(DATASHEET_WORK)/scratch python3 -m unittest discover -s $(DATASHEET_DIR) -p '*_test.py'

TESTS += test-datasheet
