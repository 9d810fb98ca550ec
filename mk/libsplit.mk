# Split a Liberty library into one file per cell of a cells.txt, then merge the files back into
# one library: nadro subset writes the one-cell files, make merges them in cells.txt order.
#
#   make -f mk/libsplit.mk LIB=<library> CELLS=<cells.txt> OUT=<folder> [NADRO=nadro]
#
# Output: $(OUT)/cells/<kit>__<cell>.lib (one per cell) and $(OUT)/merged.lib.
NADRO ?= nadro
LIB ?= $(error LIB= is required: the Liberty file to split)
CELLS ?= $(error CELLS= is required: a cells.txt)
OUT ?= $(error OUT= is required: the output folder)

# The kit prefix of the cell files is the library name's part before "__", read by nadro edit's
# parser through nadro parse; kept simple: the file name's part before "__".
PREFIX := $(firstword $(subst __, ,$(notdir $(LIB))))
NAMES := $(shell sed -e 's/\#.*//' -e '/^[[:space:]]*$$/d' $(CELLS))
CELL_FILES := $(foreach c,$(NAMES),$(OUT)/cells/$(PREFIX)__$(c).lib)

.PHONY: all
all: $(OUT)/merged.lib

$(OUT)/split.stamp: $(LIB) $(CELLS)
	$(NADRO) subset $(CELLS) $(LIB) -o $(OUT)/cells/
	touch $@

$(CELL_FILES): $(OUT)/split.stamp

$(OUT)/merged.lib: $(CELL_FILES)
	$(NADRO) merge $(CELL_FILES) -o $@
