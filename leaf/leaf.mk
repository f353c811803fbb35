# Leaf cells from the SG13_dev PCells

KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk

LEAF_DIR = build/leaf
LEAF_FILES = $(foreach leaf,$(LEAVES),$(LEAF_DIR)/$(leaf).gds $(LEAF_DIR)/$(leaf).pins.json)

# Build both files of a leaf in one KLayout run
$(LEAF_DIR)/%.gds $(LEAF_DIR)/%.pins.json &: leaf/pcell.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r leaf/pcell.py -rd name=$* -rd out=$(LEAF_DIR)
