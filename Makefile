# ==============================================================================
# Makefile
# Builds, checks and signs off the sampler cell library
# ==============================================================================

PYTHON ?= python3
JOBS   ?= $(shell nproc)
CELLS  := sds_tap sds_data_delay sds_clock_delay sds_sample_latch sds_deskew_latch
ARRAY  := sds_abut
STAGE  := sds_stage4
BLOCK  := sampler8_pnr

export PDK := ihp-sg13g2

.PHONY: all netlists layout array kit lef views block routed-report simulator shape waveform \
        liberty models sta-chains signoff extract \
        first-elements sample-latch stage test pytest clean

all: signoff

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

netlists:
	$(PYTHON) -m splitdelay.spec spec/sampler.toml
	$(PYTHON) -m splitdelay.netlist $(CELLS) $(STAGE)

layout: netlists
	$(PYTHON) -m splitdelay.layout $(CELLS)

# The kit's abutment array, and the stage array that the sampler's tiler draws
array: layout
	$(PYTHON) -m splitdelay.layout.array
	$(PYTHON) -m splitdelay.layout.tiler

lef: layout
	$(PYTHON) -m splitdelay.lef $(CELLS)

# Copies the rebuilt LEF over the committed views, after a layout change
views: lef
	cp build/lef/*.lef lef/

# ------------------------------------------------------------------------------
# Timing views
# ------------------------------------------------------------------------------

# Checked ahead of the export, layout and extraction that the Liberty waits on
simulator:
	@command -v ngspice > /dev/null || { echo "make: ngspice is not on PATH" >&2; exit 1; }

# The input edge of the characterisation, a data element's output in the
# array, written into a copy of the configuration that signoff compares
shape: simulator extract
	mkdir -p build/shape
	cp signoff/splitdelay.toml build/shape/splitdelay.toml
	$(PYTHON) -m splitdelay.characterise.shape --out build/shape/runs \
	    --write build/shape/splitdelay.toml --report build/shape/input_edge_shape.md

# Writes the rebuilt input edge into the configuration; the Liberty is then
# characterised again
waveform: simulator extract
	$(PYTHON) -m splitdelay.characterise.shape --out build/shape/runs \
	    --write signoff/splitdelay.toml --report reports/input_edge_shape.md

# Liberty at both corners and the Verilog models' specify blocks, from the
# netlists that signoff extracts
liberty: simulator extract
	$(PYTHON) -m splitdelay.characterise --out build/char --lib build/lib --verilog build/verilog \
	    -j $(JOBS)

# Copies the rebuilt Liberty and models over the committed views
models: liberty
	mkdir -p lib
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Chains of the extracted elements timed in OpenSTA with the committed Liberty
# and in ngspice
sta-chains: simulator extract
	$(PYTHON) -m splitdelay.sta --out build/sta --report reports/sta_chains.md -j $(JOBS)

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------

# OpenROAD runs on four threads whatever JOBS is, so that the routing does
# not change with the machine.
block: layout
	$(PYTHON) -m splitdelay.block --verilog build/block/netlist/$(BLOCK).v --place build/block/place.tcl
	SDS_BLOCK_NETLIST=build/block/netlist/$(BLOCK).v \
	    openroad -exit -no_init -threads 4 blocks/$(BLOCK)/pnr.tcl > build/block/pnr.log 2>&1 \
	    || { tail -20 build/block/pnr.log; exit 1; }
	$(PYTHON) blocks/$(BLOCK)/merge_gds.py
	$(PYTHON) -m splitdelay.routed_report --report build/block/routed_block.md

routed-report: block
	$(PYTHON) -m splitdelay.routed_report --report reports/routed_block.md

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

kit: array
	$(PYTHON) -m splitdelay.kit -j $(JOBS) \
	    $(foreach cell,$(CELLS),$(cell)=build/gds/$(cell).gds:build/xschem/$(cell).spice) \
	    $(ARRAY)=build/kit/array/$(ARRAY).gds:build/kit/array/$(ARRAY).spice \
	    $(STAGE)=build/gds/$(STAGE).gds:build/xschem/$(STAGE).spice

signoff: kit lef block shape liberty
	signoff run signoff/splitdelay.toml -j $(JOBS)

extract: array
	signoff extract signoff/splitdelay.toml $(CELLS) $(STAGE)

first-elements: extract
	$(PYTHON) -m splitdelay.bench.elements --report reports/first_elements.md

sample-latch: extract
	$(PYTHON) -m splitdelay.bench.latch --netlists build/extracted --out build/bench/latch \
	    --report reports/sample_latch.md -j $(JOBS)

# Trim and spacing of the extracted stage array at both corners
stage: simulator extract
	$(PYTHON) -m splitdelay.bench.stage --netlists build/extracted --out build/bench/stage \
	    --report reports/stage.md -j $(JOBS)

# Some tests characterise the extracted latches, so the netlists come first
pytest: extract
	$(PYTHON) -m pytest -q tests

test: pytest all

clean:
	rm -rf build
