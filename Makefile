# ============================================================================
# Makefile  --  Clevra build, benches and checks
# ============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PY          := $(VENV)/bin/python
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES     := sparam mirror compress startup wakeup wakeup_gated supply overvoltage burst enable model
CORNER      ?= typical

PYTHON_EXE  ?= python3

.PHONY: all venv benches tables layout pc-floorplan layout-picture lef pc-layout pc-lef views pc-views extract model model-records datasheet touchstone supply-sweep ruggedness ruggedness-tables allowance large-signal pc-large-signal pc-corners pc-one-reference burst-gap burst-gap-record test check pending clean

all: venv benches

# Python environment
$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

# Benches at one corner, nominal only
# The benches of clevra_pa and of clevra_pc run side by side, BENCH_JOBS at a
# time (one a core by default), and each prints the summary and row lines of
# its signoff sim, or the tail of a log that has no summary line. Each run's
# exit code is kept beside its log, and the target then fails, naming each
# bench whose signoff sim exited non-zero. signoff sim exits non-zero on a
# bench that gave no value and on a missed binding row, and 0 where only a
# stretch row is missed, which is printed and gates nothing.
PC_BENCHES := sparam compress startup wakeup supply mirror burst enable model
BENCH_RUNS := $(addprefix clevra/,$(BENCHES)) $(addprefix clevra_pc/,$(PC_BENCHES))
BENCH_JOBS ?= $(shell nproc)

benches: venv extract model
	@rm -rf build/benches
	@mkdir -p build/benches
	@printf '%s\n' $(BENCH_RUNS) | xargs -P $(BENCH_JOBS) -I RUN sh -c \
	  'config=$${1%%/*}; bench=$${1#*/}; mkdir -p build/benches/$$config; \
	   signoff sim signoff/$$config.toml $$bench --corner $(CORNER) --samples 0 -j 1 \
	     --out build/benches/$$config/$$bench > build/benches/$$config/$$bench.$(CORNER).log 2>&1; \
	   echo $$? > build/benches/$$config/$$bench.$(CORNER).exit' sh RUN
	@for run in $(BENCH_RUNS); do \
	  config=$${run%%/*}; bench=$${run#*/}; \
	  echo "== $$config $$bench at $(CORNER)"; \
	  grep -E "^($$bench $(CORNER):|row )" build/benches/$$config/$$bench.$(CORNER).log \
	    || tail -5 build/benches/$$config/$$bench.$(CORNER).log || true; \
	done
	@failed=""; for run in $(BENCH_RUNS); do \
	  code=$$(cat build/benches/$$run.$(CORNER).exit 2>/dev/null || echo none); \
	  [ "$$code" = 0 ] || failed="$$failed $$run (exit $$code)"; \
	done; \
	if [ -n "$$failed" ]; then echo "benches: signoff sim failed at $(CORNER) for$$failed"; exit 1; fi; \
	echo "benches: every signoff sim at $(CORNER) exited 0"

# Device tables
tables: venv
	$(PY) tables/generate.py
	$(PY) tables/coils.py

# Core layout
# Each kit PCell is made in its own klayout process, under PYTHON_EXE. The
# floorplan of clevra_pc follows clevra_core's own report, and a path above
# the kit's current density in either fails the build.
layout: venv
	PYTHON_EXE=$(PYTHON_EXE) $(PY) layout/clevra_core.py

# Floorplan estimates of clevra_pc
# The script draws clevra_pa's core again for its block sizes, so it stays out
# of make layout, which every planted fault of clevra_pa rebuilds, and
# tests/test_pc_floorplan.py runs it in make check.
pc-floorplan: venv
	PYTHON_EXE=$(PYTHON_EXE) $(PY) layout/pc_floorplan.py

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/clevra_core.gds doc/clevra_core_layout.png

# LEF abstract, written by Magic from the GDS with the kit's technology
# Each macro's LEF comes from its GDS and its pin table, layout/CELL.pins,
# which gives each pin its direction and use. make pc-lef writes
# clevra_pc_core's from the GDS of make pc-layout.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEF_DIR ?= build/lef
PC_GDS  ?= build/layout/clevra_pc_core.gds

define write_lef
	@mkdir -p $(LEF_DIR)
	@rm -f $(LEF_DIR)/$(1).lef
	@CLEVRA_CELL=$(1) CLEVRA_PINS=layout/$(1).pins CLEVRA_GDS=$(2) CLEVRA_LEF=$(LEF_DIR)/$(1).lef \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null > $(LEF_DIR)/$(1).magic.log 2>&1 \
	  || { tail -5 $(LEF_DIR)/$(1).magic.log; exit 1; }
	@test -s $(LEF_DIR)/$(1).lef || { echo "lef: Magic wrote no $(LEF_DIR)/$(1).lef"; exit 1; }
	@echo "lef: $(LEF_DIR)/$(1).lef"
endef

lef: layout
	$(call write_lef,clevra_core,build/layout/clevra_core.gds)

pc-lef: pc-layout
	$(call write_lef,clevra_pc_core,$(PC_GDS))

# clevra_pc_core is not drawn yet (signoff/pending, clevra_pc_core), so the
# target that would draw it fails.
pc-layout:
	@echo "pc-layout: clevra_pc_core is not drawn yet (signoff/pending, clevra_pc_core and doc/notes/pc-core-floorplan.md)"; exit 1

# Liberty and Verilog views, read back by OpenROAD
# clevra.views writes each macro's timing-free Liberty view, its Verilog
# black box and a netlist of one instance from its pin table. Yosys links the
# netlist against the black box, and OpenROAD reads the kit's technology LEF,
# the macro's LEF and Liberty view, links the netlist and places the macro
# fixed in a floorplan around it. Any warning or error from either, or a pin
# that OpenROAD reads otherwise than its row gives, fails. make pc-views
# needs the LEF of make pc-lef, which it does not make.
VIEWS_DIR ?= build/views
KIT_LEF   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef

define read_views
	@test -f $(LEF_DIR)/$(1).lef || { echo "views: $(LEF_DIR)/$(1).lef is missing, make $(2) writes it"; exit 1; }
	@mkdir -p $(VIEWS_DIR)
	@rm -f $(VIEWS_DIR)/$(1).lib $(VIEWS_DIR)/$(1).v $(VIEWS_DIR)/$(1)_top.v $(VIEWS_DIR)/$(1).def \
	  $(VIEWS_DIR)/$(1).yosys.log $(VIEWS_DIR)/$(1).openroad.log
	$(PY) -m clevra.views write layout/$(1).pins $(1) $(VIEWS_DIR)
	@yosys -q -p "read_verilog -lib $(VIEWS_DIR)/$(1).v; read_verilog $(VIEWS_DIR)/$(1)_top.v; hierarchy -check -top $(1)_top" \
	  < /dev/null > $(VIEWS_DIR)/$(1).yosys.log 2>&1 && test ! -s $(VIEWS_DIR)/$(1).yosys.log \
	  || { tail -5 $(VIEWS_DIR)/$(1).yosys.log; echo "views: Yosys did not link $(1)_top against the black box"; exit 1; }
	@VIEWS_CELL=$(1) VIEWS_TECH_LEF=$(KIT_LEF)/sg13g2_tech.lef VIEWS_SITE_LEF=$(KIT_LEF)/sg13g2_stdcell.lef \
	  VIEWS_LEF=$(LEF_DIR)/$(1).lef VIEWS_LIB=$(VIEWS_DIR)/$(1).lib VIEWS_NETLIST=$(VIEWS_DIR)/$(1)_top.v \
	  VIEWS_DEF=$(VIEWS_DIR)/$(1).def openroad -no_init -no_splash -exit layout/read_views.tcl \
	  < /dev/null > $(VIEWS_DIR)/$(1).openroad.log 2>&1 \
	  || { tail -5 $(VIEWS_DIR)/$(1).openroad.log; echo "views: OpenROAD failed on $(1)"; exit 1; }
	$(PY) -m clevra.views check layout/$(1).pins $(VIEWS_DIR)/$(1).openroad.log
endef

views: venv lef
	$(call read_views,clevra_core,lef)

pc-views: venv
	$(call read_views,clevra_pc_core,pc-lef)

# Extracted netlist of the core, the one that the sign-off simulates
# signoff extract writes Magic's netlist, with one device for every drawn MOS
# finger. layout/fingers.py writes it again with each switch's fingers as one
# device, the netlist that signoff/clevra.toml names as the core's extracted
# one, because the PSP fingers were half the cost of every transient.
# signoff checks it against the schematic and Magic's capacitance on every
# run, and every planted fault of clevra_pa builds it again.
EXTRACTED := build/extracted/clevra_core_merged.spice

extract: layout
	signoff extract signoff/clevra_core.toml clevra_core
	$(PY) layout/fingers.py build/extracted/clevra_core.spice $(EXTRACTED)

# Behavioural model
model: build/model/clevra_pa.osdi

build/model/clevra_pa.osdi: model/clevra_pa.va
	@mkdir -p build/model
	openvaf $< -o $@

# Datasheet, model records and Touchstone files
# All read a finished signoff run of signoff/clevra.toml, and the datasheet
# also reads the folder of make supply-sweep. Only the model records
# simulate, and only the Verilog-A model. The core pins come from the GDS
# that make layout draws of this commit, whose name marks only a change under
# layout/, because the plots written just before it change doc/.
RUN ?= signoff run in build/signoff/clevra
PINS_RUN = GDS that make layout draws of commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- layout || echo ", with layout/ changed")

datasheet: venv model-records layout
	$(PY) -m clevra.plots build/signoff/clevra doc --run "$(RUN)"
	$(PY) -m clevra.characteristics build/signoff/clevra doc/datasheet.rst --run "$(RUN)" \
	  --supply-sweep $(SUPPLY_SWEEP)
	$(PY) -m clevra.pins build/layout/clevra_core.gds doc/datasheet.rst --run "$(PINS_RUN)"
	$(PY) layout/routes.py build/layout/clevra_core.gds doc/datasheet.rst --run "$(PINS_RUN)"

model-records: venv model
	$(PY) -m clevra.records build/signoff/clevra build/records --plot doc/clevra_model.png --run "$(RUN)"

touchstone: venv
	$(PY) -m clevra.touchstone build/signoff/clevra build/touchstone

# Every row of clevra_pc at all five corners, not in CI
# Each bench that a row reads runs nominal at every corner, PC_CORNER_JOBS at
# a time, and the record holds each row's worst printed figure at each.
PC_CORNERS     := build/pc_corners
PC_CORNER_JOBS ?= 4
PC_CORNERS_RUN  = make pc-corners run of commit $(shell git describe --always --dirty), schematic with estimated wire loads

pc-corners: venv
	$(PY) -m clevra.corners signoff/clevra_pc.toml $(PC_CORNERS) doc/clevra_pc_corners.md \
	  --run "$(PC_CORNERS_RUN)" --jobs $(PC_CORNER_JOBS)

# Gain against supply, not in CI
# One sparam run at typical process and temperature for each supply, on the
# extracted core, whose name is kept beside it for make datasheet. A row
# missed at a supply off the corner's makes signoff sim exit non-zero, which
# is let pass, because the datasheet reads and checks every run itself.
# The second point sits at 1.15 V, because ngspice finds no operating point
# at 1.14 V by any stepping. A supply ramp to 1.14 V settles between its
# neighbours with no second state, so that failure is the simulator's
# (doc/notes/supply-sweep-operating-point.md).
SUPPLY_LEVELS := 1.08,1.15,1.2,1.26,1.32
SUPPLY_SWEEP  := build/supply_sweep
SUPPLY_RUN     = make supply-sweep run of commit $(shell git describe --always --dirty) on the extracted core

supply-sweep: venv extract
	@rm -rf $(SUPPLY_SWEEP)
	-signoff sim signoff/clevra.toml sparam --corner typical --samples 0 --at vdd=$(SUPPLY_LEVELS) -j 1 \
	  --out $(SUPPLY_SWEEP)
	@echo "$(SUPPLY_RUN)" > $(SUPPLY_SWEEP)/run.txt

# Input rating into a mismatched load, not in CI
# One signoff sim of compress at both fast corners, nominal and on the
# sign-off's 8 fixed mismatch seeds, gives each run's kit header, the
# extracted core, its 1-dB input and its crossing into 50 ohm. On these
# clevra.ruggedness runs short drive staircases, RUGGED_JOBS at a time, into
# 50 ohm and into 1.2, 1.5 and 2:1 VSWR at eight phases, until each brackets
# the first collector at 1.6 V. Each VSWR's worst phase is refined at its
# corner by 22.5 and then 11.25 degrees either side of the worst so far, and
# the seeds run on their own kit headers at each VSWR's worst corner and
# refined phase. Each VSWR is then rated across the enable bench's four mode
# changes, on its deck with its load set to the VSWR and phase, from the
# staircase rating in 0.1 dB steps until the step above fails on a run: the
# nominal part of both fast corners and the 8 fast_cold seeds at the refined
# phase, and the seeds within 5 mV of the worst at 11.25 degrees either side.
# An enable run costs about 1.8 CPU-minutes, so these are left out: the
# phases either side on the other seeds, the runs more than 5 mV within the
# limit at each later drive, and the seeded staircases at the phases either
# side. The ratings across the mode changes, with the phase and limit of the
# run that sets each, go into RUGGED_ROOT/ratings.csv, which make sigma
# reads. The run of commit f5d4143, before the refinement, took 160.4
# CPU-minutes.
# signoff sim exits non-zero on a missed row, which is let pass, because
# clevra.ruggedness reads and checks every run itself. A load that is not
# bracketed, a mode change search that is not bracketed within 6 drives, or
# nominal 50 ohm staircases more than 0.1 dB from the compress runs'
# crossing fails the run and leaves the datasheet as it was.
#
# MACRO=pc rates clevra_pc from its own configuration into build/ruggedness_pc
# and doc/clevra_pc_ruggedness.md, with the step error and thermal lag of its
# own make allowance MACRO=pc, which must have run first. RUGGED_NOMINAL=1
# runs the nominal parts only, with no seed. RUGGED_CORNERS and RUGGED_VSWRS
# limit a run to some of the fast corners and VSWRs (the seeds need
# fast_cold), whose tables rate no load, so such a run writes them into
# RUGGED_ROOT/ruggedness.md and leaves the datasheet and the record in doc/
# as they were.
RUGGED_ALL_CORNERS := fast_hot,fast_cold
RUGGED_ALL_VSWRS   := 1.2,1.5,2
RUGGED_CORNERS     ?= $(RUGGED_ALL_CORNERS)
RUGGED_VSWRS       ?= $(RUGGED_ALL_VSWRS)
RUGGED_LIMITED      = $(filter-out $(RUGGED_ALL_CORNERS)/$(RUGGED_ALL_VSWRS),$(RUGGED_CORNERS)/$(RUGGED_VSWRS))
RUGGED_SAMPLES  = $(if $(RUGGED_NOMINAL),0,8)
RUGGED_JOBS    ?= $(shell n=$$(( $$(nproc) - 2 )); [ $$n -ge 1 ] && echo $$n || echo 1)
RUGGED_CONFIG   = $(if $(filter pc,$(MACRO)),signoff/clevra_pc.toml,signoff/clevra.toml)
RUGGED_ROOT     = build/ruggedness$(if $(filter pc,$(MACRO)),_pc)
RUGGED_CORE     = $(if $(filter pc,$(MACRO)),schematic with estimated wire loads,extracted core)
RUGGED_DOC      = $(if $(filter pc,$(MACRO)),--record doc/clevra_pc_ruggedness.md,--datasheet doc/datasheet.rst)
RUGGED_OUTPUT   = $(if $(filter pc,$(MACRO)),--macro pc --allowance build/allowance_pc/allowance.csv) \
                  $(if $(RUGGED_LIMITED),--record $(RUGGED_ROOT)/ruggedness.md,$(RUGGED_DOC)) \
                  --corners $(RUGGED_CORNERS) --vswrs $(RUGGED_VSWRS)$(if $(RUGGED_NOMINAL), --nominal)
RUGGED_OPTIONS  = $(if $(filter pc,$(MACRO)), MACRO=pc)$(if $(RUGGED_NOMINAL), RUGGED_NOMINAL=1)$(if \
                  $(RUGGED_LIMITED), RUGGED_CORNERS=$(RUGGED_CORNERS) RUGGED_VSWRS=$(RUGGED_VSWRS))
RUGGED_RUN      = make ruggedness$(RUGGED_OPTIONS) run of commit $(shell git describe --always --dirty) on the $(RUGGED_CORE)

ruggedness: venv $(if $(filter pc,$(MACRO)),,extract)
	@case "$(MACRO)" in pa|pc) ;; *) echo "ruggedness: MACRO must be pa or pc, not '$(MACRO)'"; exit 1;; esac
	@rm -rf $(RUGGED_ROOT)
	@mkdir -p $(RUGGED_ROOT)
	-signoff sim $(RUGGED_CONFIG) compress --corner $(RUGGED_CORNERS) --samples $(RUGGED_SAMPLES) \
	  -j $(RUGGED_JOBS) --out $(RUGGED_ROOT)/compress > $(RUGGED_ROOT)/compress.log 2>&1
	$(PY) -m clevra.ruggedness $(RUGGED_ROOT) $(RUGGED_OUTPUT) --run "$(RUGGED_RUN)" --jobs $(RUGGED_JOBS)

# The same tables from the staircase and mode change records of a finished
# make ruggedness, with no run
ruggedness-tables: venv
	$(PY) -m clevra.ruggedness $(RUGGED_ROOT) --from-records $(RUGGED_OUTPUT) --run "$(RUGGED_RUN)"

# Mirror pins and input ratings at 3 sigma, not in CI
# clevra.sigma runs signoff sim of the mirror bench at fast_hot, slow_cold and
# slow_hot and of the enable bench at fast_cold, each over SIGMA_SAMPLES seeds
# with SIGMA_JOBS runs at once, and takes each figure's mean, sample standard
# deviation and mean plus three of them over the seeds. Each IREF pin's peak
# ratio, the worse of its two sources, is judged against 1.2. The highest
# collector across the mode changes is judged at the 50 ohm rating against
# 1.6 V less the allowance that the datasheet states for the macro, and for
# clevra_pa into each VSWR of SIGMA_VSWRS at the phase and rating of the run
# that sets its rating in the ratings.csv of make ruggedness, which must have
# run first, against 1.6 V less that row's allowance. SIGMA_VSWRS= leaves the
# mismatched loads out. A rating that misses is
# run again 0.1 dB lower, up to 5 steps, and past them the target fails. A
# seed with no value, from a failed operating point, transient or measurement,
# fails the target by name, and no record is written. signoff sim exits
# non-zero on a missed row, which clevra.sigma lets pass, because it reads and
# checks every run itself. signoff sim also runs each corner's nominal part,
# which the statistics leave out. Beside other runs, a mirror run took 0.7
# CPU-minutes and an enable run at fast_cold 3.7 for clevra_pa, and 1.3 and
# 5.1 for clevra_pc (commits c81a066 and 9416bae), so with 33 runs a case the
# record takes about 560 CPU-minutes for clevra_pa and 300 for clevra_pc with
# no rating lowered, and 120 and 170 more for each step lowered.
SIGMA_SAMPLES ?= 32
SIGMA_JOBS    ?= $(shell n=$$(( $$(nproc) - 2 )); [ $$n -ge 1 ] && echo $$n || echo 1)
SIGMA_VSWRS   ?= $(RUGGED_ALL_VSWRS)
SIGMA_CONFIG   = $(if $(filter pc,$(MACRO)),signoff/clevra_pc.toml,signoff/clevra.toml)
SIGMA_ROOT     = build/sigma$(if $(filter pc,$(MACRO)),_pc)
SIGMA_RECORD  ?= $(if $(filter pc,$(MACRO)),doc/clevra_pc_three_sigma.md,doc/three_sigma.md)
SIGMA_LOADS    = $(if $(filter pc,$(MACRO)),,$(if $(SIGMA_VSWRS),--ratings build/ruggedness/ratings.csv --vswrs $(SIGMA_VSWRS)))
SIGMA_OPTIONS  = $(if $(filter pc,$(MACRO)), MACRO=pc)$(if $(filter-out 32,$(SIGMA_SAMPLES)), SIGMA_SAMPLES=$(SIGMA_SAMPLES))$(if \
                 $(filter pc,$(MACRO))$(filter $(RUGGED_ALL_VSWRS),$(SIGMA_VSWRS)),, SIGMA_VSWRS=$(SIGMA_VSWRS))
SIGMA_RUN      = make sigma$(SIGMA_OPTIONS) run of commit $(shell git describe --always --dirty)

.PHONY: sigma
sigma: venv $(if $(filter pc,$(MACRO)),,extract)
	@case "$(MACRO)" in pa|pc) ;; *) echo "sigma: MACRO must be pa or pc, not '$(MACRO)'"; exit 1;; esac
	@rm -rf $(SIGMA_ROOT)
	$(PY) -m clevra.sigma $(SIGMA_CONFIG) $(SIGMA_ROOT) $(SIGMA_RECORD) --macro $(MACRO) --samples $(SIGMA_SAMPLES) \
	  --jobs $(SIGMA_JOBS) --datasheet doc/datasheet.rst $(SIGMA_LOADS) --run "$(SIGMA_RUN)"

# Allowances of the input rating, not in CI
# Each fast corner's compress run gives its kit header, the core and the
# input at which its first collector reaches 1.6 V. On these clevra.allowance
# runs the same staircase at a 0.25 ps step and a drive held 81 ns at that
# input, and prints each collector's step error, the staircase's lag behind
# the held drive and the regulator's term of the supply current's rise, their
# largest over the corners in mV and the slope that turns them into dB, into
# ALLOWANCE_ROOT/allowance.csv. MACRO=pc measures clevra_pc from its own
# configuration into build/allowance_pc. Every ngspice run, the compress runs
# too, goes one at a time on one thread. signoff sim exits non-zero on a
# missed row, which is let pass, because clevra.allowance reads and checks
# every run itself.
MACRO             ?= pa
ALLOWANCE_CORNERS := fast_hot,fast_cold
ALLOWANCE_CONFIG   = $(if $(filter pc,$(MACRO)),signoff/clevra_pc.toml,signoff/clevra.toml)
ALLOWANCE_ROOT     = build/allowance$(if $(filter pc,$(MACRO)),_pc)

allowance: venv $(if $(filter pc,$(MACRO)),,extract)
	@case "$(MACRO)" in pa|pc) ;; *) echo "allowance: MACRO must be pa or pc, not '$(MACRO)'"; exit 1;; esac
	@rm -rf $(ALLOWANCE_ROOT)
	@mkdir -p $(ALLOWANCE_ROOT)
	-signoff sim $(ALLOWANCE_CONFIG) compress --corner $(ALLOWANCE_CORNERS) --samples 0 -j 1 \
	  --out $(ALLOWANCE_ROOT)/compress > $(ALLOWANCE_ROOT)/compress.log 2>&1
	$(PY) -m clevra.allowance $(ALLOWANCE_ROOT) --macro $(MACRO)

# Large-signal characterisation, not in CI
# Each corner's compress run of the finished sign-off run gives its kit
# header, the extracted core and its 1-dB input. On these clevra.large_signal
# runs one drive staircase a corner, LARGE_JOBS at a time, from 20 dB below the
# 1-dB input to 6 dB past it, records each corner's steps in build/large_signal/,
# and rewrites the datasheet's large-signal block and its two plots, with the
# model's AM-AM records beside the gain. The records are those of make
# model-records, remade here without its plot.
LARGE_JOBS ?= 5
LARGE_RUN   = make large-signal run of commit $(shell git describe --always --dirty) on the extracted core

large-signal: venv model
	@rm -rf build/large_signal
	$(PY) -m clevra.records build/signoff/clevra build/records
	$(PY) -m clevra.large_signal build/signoff/clevra build/large_signal --records build/records \
	  --datasheet doc/datasheet.rst --plots doc --run "$(LARGE_RUN)" --jobs $(LARGE_JOBS)

# Large-signal characterisation of clevra_pc, not in CI
# clevra_pc's compress bench runs nominal at all five corners on its
# schematic with estimated wire loads, and each run gives clevra.large_signal
# its kit header, its cells, its 1-dB input and the input rating that it
# prints. One staircase a corner follows, as for clevra_pa, and the
# datasheet's block of clevra_pc and its plot are rewritten. Every ngspice
# run goes PC_LARGE_JOBS at a time on one thread. signoff sim exits non-zero
# on a missed row, which is let pass, because clevra.large_signal reads and
# checks every compress run itself.
PC_LARGE_CORNERS := typical,slow_hot,slow_cold,fast_hot,fast_cold
PC_LARGE_DIR     ?= build/pc_large_signal
PC_LARGE_JOBS    ?= 2
PC_LARGE_SOURCE  := schematic with estimated wire loads
PC_LARGE_RUN      = make pc-large-signal run of commit $(shell git describe --always --dirty) on the $(PC_LARGE_SOURCE)

pc-large-signal: venv
	@rm -rf $(PC_LARGE_DIR)
	@mkdir -p $(PC_LARGE_DIR)
	-signoff sim signoff/clevra_pc.toml compress --corner $(PC_LARGE_CORNERS) --samples 0 -j $(PC_LARGE_JOBS) \
	  --out $(PC_LARGE_DIR)/compress > $(PC_LARGE_DIR)/compress.log 2>&1
	$(PY) -m clevra.large_signal $(PC_LARGE_DIR)/compress $(PC_LARGE_DIR) --rating-from compress \
	  --block "pc large signal" --command "make pc-large-signal" --compress-source "its compress runs" --main-figures \
	  --source "$(PC_LARGE_SOURCE)" --datasheet doc/datasheet.rst --plots doc --run "$(PC_LARGE_RUN)" \
	  --jobs $(PC_LARGE_JOBS)

# Sensitivity to each emitter return's link, not in CI
# The sparam and compress decks of the finished sign-off run at slow_hot run
# again, RETURN_JOBS at a time, as carried and with 5 and 10 pH more on one
# return's link at a time, each link read from spice/clevra_pa.sp. A deck
# that does not hold the macro's link line exactly once fails, and so does a
# nominal rerun off the sign-off run's own figures. The datasheet's return
# sensitivity block is rewritten, and the plan's target, OP1dB with 5 pH more
# on E3, is printed nominal and over the compress seeds of RETURN_SEEDS.
RETURN_SEEDS ?= 1,2,3,4,5,6,7,8
RETURN_JOBS  ?= 2
RETURN_RUN    = make return-sensitivity run of commit $(shell git describe --always --dirty) on the extracted core, from the decks of the $(RUN)

.PHONY: return-sensitivity
return-sensitivity: venv
	@rm -rf build/returns
	$(PY) -m clevra.returns build/signoff/clevra build/returns --datasheet doc/datasheet.rst --run "$(RETURN_RUN)" \
	  --jobs $(RETURN_JOBS) $(if $(RETURN_SEEDS),--seeds $(RETURN_SEEDS))

# clevra_pc with one output array's reference low or off, not in CI
# clevra_pc's enable bench at the corner of its highest collector peaks, with
# the tile's IREF3B source at its rated 3.0 mA (signoff sim), then on that
# run's deck with the source at half and at zero, one ngspice run at a time.
# signoff sim exits non-zero on a missed row, which is let pass, because
# clevra.one_reference reads and checks the rated run itself. Its record, in
# build/one_reference/ and doc/clevra_pc_one_reference.md, holds both arrays'
# drops and collectors, settled and across the enable, the burst onset and
# the PD command, and Riso's peak and RMS current and dissipation.
ONE_REFERENCE_CORNER := fast_cold
ONE_REFERENCE_RUN     = make pc-one-reference run of commit $(shell git describe --always --dirty)

pc-one-reference: venv
	@rm -rf build/one_reference
	@mkdir -p build/one_reference
	-signoff sim signoff/clevra_pc.toml enable --corner $(ONE_REFERENCE_CORNER) --samples 0 -j 1 \
	  --out build/one_reference/rated > build/one_reference/rated.log 2>&1
	$(PY) -m clevra.one_reference build/one_reference --corner $(ONE_REFERENCE_CORNER) --run "$(ONE_REFERENCE_RUN)"
	@{ echo "<!-- Generated by clevra/one_reference.py (make pc-one-reference). Do not edit by hand. -->"; echo; \
	  cat build/one_reference/one_reference.md; } > doc/clevra_pc_one_reference.md

# Burst restart against its gap, not in CI
# The enable bench at both fast corners, nominal, once for every gap of
# BURST_GAPS, BURST_GAP_JOBS ngspice runs at a time. signoff sim exits
# non-zero on a missed row, which is let pass, because clevra.burst_gap reads
# and checks every run itself and fails on a missing or broken one. The
# record holds every collector's peak across the restart against the gap.
# MACRO=pc runs clevra_pc from its own configuration into build/burst_gap_pc
# and doc/clevra_pc_burst_gap.md.
BURST_GAPS     := 0.1n,0.15n,0.25n,0.35n,0.5n,0.75n,1n,1.5n,2n
BURST_CORNERS  := fast_hot,fast_cold
BURST_GAP_JOBS ?= 2
BURST_CONFIG    = $(if $(filter pc,$(MACRO)),signoff/clevra_pc.toml,signoff/clevra.toml)
BURST_ROOT      = build/burst_gap$(if $(filter pc,$(MACRO)),_pc)
BURST_RECORD    = $(if $(filter pc,$(MACRO)),doc/clevra_pc_burst_gap.md,doc/burst_gap.md)
BURST_CORE      = $(if $(filter pc,$(MACRO)),schematic with estimated wire loads,extracted core)
BURST_GAP_RUN  ?= make burst-gap$(if $(filter pc,$(MACRO)), MACRO=pc) run of commit $(shell git describe --always --dirty) on the $(BURST_CORE)

burst-gap: venv $(if $(filter pc,$(MACRO)),,extract)
	@case "$(MACRO)" in pa|pc) ;; *) echo "burst-gap: MACRO must be pa or pc, not '$(MACRO)'"; exit 1;; esac
	@rm -rf $(BURST_ROOT)
	@mkdir -p $(BURST_ROOT)
	-signoff sim $(BURST_CONFIG) enable --corner $(BURST_CORNERS) --samples 0 --at gap=$(BURST_GAPS) \
	  -j $(BURST_GAP_JOBS) --out $(BURST_ROOT)/enable > $(BURST_ROOT)/enable.log 2>&1
	$(PY) -m clevra.burst_gap $(BURST_ROOT)/enable $(BURST_RECORD) --gaps $(BURST_GAPS) \
	  --corners $(BURST_CORNERS) --macro $(MACRO) --run "$(BURST_GAP_RUN)"

# The same record from the runs of a finished make burst-gap, with no run
burst-gap-record: venv
	$(PY) -m clevra.burst_gap $(BURST_ROOT)/enable $(BURST_RECORD) --gaps $(BURST_GAPS) \
	  --corners $(BURST_CORNERS) --macro $(MACRO) --run "$(BURST_GAP_RUN)"

# Tests and sign-off
test: venv model
	$(PY) -m pytest -q tests tables

# The configurations run side by side, each into its own log in build/check/,
# with the tests beside them, and the logs are printed whole once all have
# ended, the tests' first, then the pending list and the configurations in
# the order of CONFIGS, so that the last line is still a verdict. The tests
# draw the core into build/check/layout, away from the GDS that the sign-off
# reads. Any configuration or test run that exits non-zero fails the check.
# Those of CHECK_SHARES (NAME:WEIGHT) split the cores by weight, at least one
# each, and any other runs on one core beside them. The shares follow the two
# configurations' CPU time, each about 70 CPU-minutes once clevra.toml
# simulates each switch as one device (make check of commit db9dfe3, 78 and
# 79 CPU-minutes before the staircase stopped after each corner's figures).
CHECK_SHARES ?= clevra:4 clevra_pc:4

# Each run's user and system time, its children's included, and its wall
# time, in seconds on one line
TIMED := /usr/bin/time -f "%U %S %e"

check: venv extract lef views model
	@mkdir -p build/check
	@cores=$$(nproc); total=0; \
	for share in $(CHECK_SHARES); do total=$$((total + $${share#*:})); done; \
	pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=1; \
	  for share in $(CHECK_SHARES); do \
	    if [ "$${share%:*}" = "$$name" ]; then jobs=$$((cores * $${share#*:} / total)); fi; \
	  done; \
	  [ $$jobs -ge 1 ] || jobs=1; \
	  echo "signoff run $$config -j $$jobs" > build/check/$$name.cmd; \
	  $(TIMED) -o build/check/$$name.time signoff run $$config -j $$jobs > build/check/$$name.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; \
	CLEVRA_LAYOUT_DIR=$(CURDIR)/build/check/layout $(TIMED) -o build/check/test.time \
	  $(PY) -m pytest -q tests tables > build/check/test.log 2>&1 || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "== CPU and wall time, minutes"; \
	for name in test $(notdir $(CONFIGS:.toml=)); do \
	  if [ -s build/check/$$name.time ]; then \
	    tail -n 1 build/check/$$name.time \
	      | awk -v name=$$name '{ printf "%-12s %7.1f CPU %6.1f wall\n", name, ($$1 + $$2) / 60, $$3 / 60 }'; \
	  else echo "$$name: no time was recorded"; status=1; fi; \
	done; \
	echo "== pytest -q tests tables"; cat build/check/test.log; \
	echo "== signoff/pending"; cat signoff/pending; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $$(cat build/check/$$name.cmd)"; cat build/check/$$name.log; \
	done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
