# anisig build and checks

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sequencer wake_logic model layout generated logic flow test signoff centre200 centre_shares crossings crossings_trimmed ready_crossings wake_cube model_codes model_spread trim trim_channel trim_codes trim_table aperture wake_transistors datasheet clean

all: sequencer wake_logic model layout

# sequencer as a placed and routed block of the macro, through the stock ORFS flow
# The flow runs in build/sequencer/orfs and writes the block's GDS, abstract and routed Verilog. The
# transistor benches simulate the routed netlist, clock and hold buffers included.
SEQUENCER_FLOW := flow/run_flow.py flow/export_block.py flow/abstract.tcl flow/sta_corner.tcl $(wildcard flow/orfs/*)
SEQUENCER_PORTS := CLK RST_N PDL CLAMP READY

sequencer: build/sequencer/sequencer.spice build/sequencer/sequencer.gds build/sequencer/abstract.json

build/sequencer/sequencer.gds build/sequencer/sequencer.v build/sequencer/abstract.json &: rtl/sequencer.sv $(SEQUENCER_FLOW)
	$(PYTHON_EXE) flow/run_flow.py build/sequencer/orfs --export build/sequencer

build/sequencer/sequencer.spice: build/sequencer/sequencer.v flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ --top sequencer \
	  --liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib --ports "$(SEQUENCER_PORTS)" --power VDDL --ground AVSS

# routed sequencer and clock gate in Icarus, for the wake bench's cosimulation
# Icarus can't model some timing paths of the kit's cell models and says so on every cell, so
# its messages go to a log. The cells' specify blocks hold zero delays only.
wake_logic: build/wake/anisig_wake.vvp

build/wake/anisig_wake.vvp: tb/anisig_wake.sv build/sequencer/sequencer.v $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
	mkdir -p $(@D)
	iverilog -g2012 -s anisig_wake -o $@ $^ > $(@D)/iverilog.log 2>&1 || { cat $(@D)/iverilog.log; exit 1; }

# Verilog-A model of the core, compiled by OpenVAF
model: build/model/anisig.osdi

build/model/anisig.osdi: model/anisig.va
	mkdir -p $(@D)
	openvaf $< -o $@

# drawn blocks from the kit's PCells (KLayout Python), and the macro assembled from them
DRAWN := core synapse power_gate bias
MACRO := build/layout/anisig.gds build/layout/channel.gds build/layout/anisig.lef
layout: $(DRAWN:%=build/layout/%.gds) $(MACRO)

# The kit's PCell library writes and deletes its modules in the temporary folder, so each
# build gets a folder of its own: signoff builds faults side by side.
build/layout/%.gds: layout/%.py layout/kit.py
	mkdir -p $(@D)
	scratch=$$(mktemp -d $(CURDIR)/$(@D)/pcells.XXXXXX) && \
	  TMPDIR=$$scratch $(PYTHON_EXE) layout/$*.py -o $@; \
	  status=$$?; rm -rf $$scratch; exit $$status

$(MACRO) &: layout/anisig.py layout/kit.py $(DRAWN:%=build/layout/%.gds) build/sequencer/sequencer.gds build/sequencer/abstract.json
	scratch=$$(mktemp -d $(CURDIR)/build/layout/pcells.XXXXXX) && \
	  TMPDIR=$$scratch $(PYTHON_EXE) layout/anisig.py --layouts build/layout --sequencer build/sequencer -o build/layout; \
	  status=$$?; rm -rf $$scratch; exit $$status

# bench netlists written by their generators (committed)
generated: benches/code_steps.spice benches/buffer_open.spice

benches/code_steps.spice: benches/code_steps.py
	$(PYTHON) benches/code_steps.py --windows 134 -o $@

benches/buffer_open.spice: benches/buffer_open.py cells/buffer.spice
	$(PYTHON) benches/buffer_open.py -i cells/buffer.spice -o $@

# self-checking sequencer testbench and reset test in Icarus
logic: build/tb/sequencer_tb build/tb/sequencer_reset_tb
	vvp -n build/tb/sequencer_tb | tee build/tb/sequencer_tb.log
	grep -q '^failures = 0$$' build/tb/sequencer_tb.log
	grep -q '^unknown_outputs = 0$$' build/tb/sequencer_tb.log
	vvp -n build/tb/sequencer_reset_tb | tee build/tb/sequencer_reset_tb.log
	grep -q '^unknown_outputs = 0$$' build/tb/sequencer_reset_tb.log
	grep -q '^reset_failures = 0$$' build/tb/sequencer_reset_tb.log

build/tb/sequencer_tb: tb/sequencer_tb.sv rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ tb/sequencer_tb.sv rtl/sequencer.sv

build/tb/sequencer_reset_tb: tb/sequencer_reset_tb.sv tb/anisig_logic.sv rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_reset_tb -o $@ $^

# sequencer through the stock ORFS flow, timed at slow and fast
flow:
	$(PYTHON) flow/run_flow.py build/flow

# the project's own tests
test: all
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Runs outside CI, recorded in doc/
# Centre sigma over 200 samples at fast
centre200: all
	signoff sim signoff/anisig.toml centre --corner fast --samples 200 --out build/centre200 -j 2

# Centre sigma with mismatch in one device group at a time
# The groups switch mismatch off in copies of cells/, so the core is taken from its schematic.
SHARES_CORNER ?= fast
SHARES_SAMPLES ?= 60
SHARE_GROUPS := m3_m4 m5_m6 upper_mirror lower_mirror input_pair slope_resistors rest

centre_shares: all
	$(PYTHON) benches/mismatch_groups.py $(SHARE_GROUPS)
	@for group in $(SHARE_GROUPS); do \
	  echo "centre_shares: $$group at $(SHARES_CORNER)"; \
	  signoff sim build/centre_shares/$$group.toml centre --corner $(SHARES_CORNER) --schematic \
	    --samples $(SHARES_SAMPLES) --out build/centre_shares/$$group-$(SHARES_CORNER) -j 2 || exit 1; \
	done

# Shortest benches at the crossings of the specified ranges, untrimmed
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_high,ff_cold_low,ss_hot_high,tt_passives_wcs,tt_passives_bcs
CROSSING_JOBS ?= 2

crossings: all
	signoff sim benches/crossings.toml transfer loop powerdown synapse wake --corner $(CROSSINGS) --out build/crossings \
	  -j $(CROSSING_JOBS)

# The same benches at each crossing at the trim code that the datasheet sets for its process
SS_CROSSINGS := ss_hot_low,ss_cold_high,ss_hot_high
FF_CROSSINGS := ff_hot_low,ff_cold_high,ff_cold_low
TT_CROSSINGS := tt_passives_wcs,tt_passives_bcs
TRIM_SS ?= 2
TRIM_FF ?= 6
TRIM_TT ?= 4

TRIMMED_SIM = signoff sim benches/crossings.toml transfer loop powerdown wake -j $(CROSSING_JOBS)

crossings_trimmed: all
	rm -rf build/crossings_trimmed
	@status=0; \
	  $(TRIMMED_SIM) --corner $(SS_CROSSINGS) --at trim=$(TRIM_SS) --out build/crossings_trimmed/ss || status=1; \
	  $(TRIMMED_SIM) --corner $(FF_CROSSINGS) --at trim=$(TRIM_FF) --out build/crossings_trimmed/ff || status=1; \
	  $(TRIMMED_SIM) --corner $(TT_CROSSINGS) --at trim=$(TRIM_TT) --out build/crossings_trimmed/tt || status=1; \
	  exit $$status

# READY hold bench on the macro's extraction at the same crossings
ready_crossings: all
	signoff sim benches/crossings_macro.toml ready_hold --corner $(CROSSINGS) --out build/ready_crossings -j $(CROSSING_JOBS)

# Wake at code -60 at every corner of the cube of ss and ff, supplies and temperatures
CUBE := slow,fast,ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_high,ff_cold_low,ss_hot_high

wake_cube: all
	signoff sim benches/crossings.toml wake --corner $(CUBE) --at code=-60 --out build/wake_cube -j 4

# Fitted model over the 121 net codes at typ, slow and fast
model_codes: all
	rm -rf build/model_codes
	signoff sim signoff/anisig.toml model --corner typ,slow,fast --out build/model_codes -j 2
	$(PYTHON) model/runs.py codes build/model_codes/spec/model --out build/model_codes/codes

# Typ-fitted model with its centre spread by the centre sigma at typ
# The default sigma is centre_sigma at typ from the clean-clone CI of commit eeafa86.
SPREAD_SIGMA_NA ?= 24.50
SPREAD_INSTANCES ?= 200
SPREAD_SEED ?= 1

model_spread: all
	rm -rf build/model_spread
	signoff sim signoff/anisig.toml model --corner typ --out build/model_spread/fit -j 2
	$(PYTHON) model/runs.py spread build/model_spread/fit/spec/model/typ --sigma-na $(SPREAD_SIGMA_NA) \
	  --instances $(SPREAD_INSTANCES) --seed $(SPREAD_SEED) --out build/model_spread

# Slope trim search on the core at typ, slow and fast
trim: all
	rm -rf build/trim
	signoff sim signoff/anisig.toml trim --corner typ,slow,fast --out build/trim -j $(TRIM_JOBS)

# Channel's transfer bench at each corner's best trim code from make trim
# A missed trim row still leaves every best code in values.csv, so the channel runs go ahead and
# the target then ends with the trim run's status.
TRIM_JOBS ?= 3

trim_channel: all
	rm -rf build/trim_channel
	@status=0; $(MAKE) --no-print-directory trim || status=$$?; \
	  $(PYTHON) benches/trim_channel.py build/trim/spec/values.csv --out build/trim_channel \
	    --jobs $(TRIM_JOBS) || exit 1; \
	  exit $$status

# Channel's transfer bench at all eight trim codes at one corner
TRIM_CORNER ?= typ

trim_codes: all
	rm -rf build/trim_codes
	signoff sim signoff/anisig.toml transfer --corner $(TRIM_CORNER) --at trim=0,1,2,3,4,5,6,7 \
	  --out build/trim_codes -j $(TRIM_JOBS)

# Trim code for each process corner at 27 C and 1.2 V, and the error that it leaves over the
# specified supply and temperature ranges
TRIM_TABLE_CORNERS := typ,ss_wcs,ff_bcs

trim_table: all
	rm -rf build/trim_table
	@status=0; signoff sim benches/trim_corners.toml trim --corner $(TRIM_TABLE_CORNERS) --at temp=-40,27,85 \
	    --at vdd=1.08,1.2,1.32 --out build/trim_table -j $(TRIM_JOBS) || status=$$?; \
	  $(PYTHON) benches/trim_table.py build/trim_table/spec/trim --corners $(TRIM_TABLE_CORNERS) || exit 1; \
	  exit $$status

# PD aperture before a rising CLK edge, on transistors at typ, slow and fast
APERTURE_LEADS ?= 3n,3.5n,4n,4.5n,5n,5.5n,6n,6.5n

aperture: all
	signoff sim benches/datasheet.toml aperture --corner typ,slow,fast --at lead=$(APERTURE_LEADS) --out build/aperture -j 2

# Wake runs with the sequencer on transistors, the reference of the mixed wake bench
WAKE_CODES ?= 60,0,-60
WAKE_JOBS ?= 3

wake_transistors: all
	signoff sim benches/wake_transistors.toml wake_transistors --corner typ,slow,fast --at code=$(WAKE_CODES) \
	  --out build/wake_transistors -j $(WAKE_JOBS)

# datasheet plots (committed, written by their generator) from a signoff run of the channel,
# make model_spread and the drawn blocks, sequencer and macro
DATASHEET_RUN ?= build/signoff/anisig

datasheet: layout
	$(PYTHON) doc/datasheet_plots.py --run $(DATASHEET_RUN) -o doc

clean:
	rm -rf build
