PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT  := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz
TCLSH    ?= tclsh

CELLS    := vultar_binv_1 vultar_tdcdly_1 vultar_dcodly_1 vultar_pfd_1
GDS      := $(CELLS:%=build/gds/%.gds)
NPN      := $(foreach up,1 2,$(foreach down,1 2,build/npn/npn13G2_nx$(up)_$(down).gds))
RPPD     := build/npn/rppd_w1p80_l0p50.gds
LAYOUT   := tech/template.tcl layout/vultar.tcl layout/binv.tcl layout/binv_params.tcl layout/mos.tcl layout/pfd.tcl layout/run.tcl layout/magic_log.tcl
comma    := ,

CORNERS  := typ_1p20V_25C slow_1p08V_125C
RESULTS  := $(CELLS:%=build/char/%.result)
LIBS     := $(CORNERS:%=build/lib/vultar_%.lib)
SUPPLY   := $(CORNERS:%=build/reports/supply_%.csv)
VERILOG  := $(CELLS:%=build/verilog/%.v)
CHAR     := char/char.tcl char/clocked.tcl char/spice.tcl char/corners.tcl char/cells.tcl signoff/vultar.limits.toml

# Every goal but clean first installs what packages.txt lists, or stops with
# one line naming the missing tool
ifeq ($(MAKELEVEL),0)
ifneq ($(filter-out clean pending,$(or $(MAKECMDGOALS),all)),)
TOOLS_MISSING := $(shell sh tech/tools.sh)
ifneq ($(TOOLS_MISSING),)
$(error $(TOOLS_MISSING))
endif
endif
endif

.PHONY: all views timed-views lef characterise timed-characterise commit-views test unit signoff pending clean
.DELETE_ON_ERROR:

all: views characterise

views: $(GDS) build/lef/vultar.lef

# NPN13G2 PCELLS, one cell for each pair of devices that share a ring bar
# Each run gets its own TMPDIR, because the kit's PCell library writes and
# removes fixed file names there while it loads, and parallel runs collide.
build/npn/npn13G2_nx%.gds: layout/npn13g2.py tech/template.tcl
	@mkdir -p $(@D) build/tmp/npn_$*
	TMPDIR=$(abspath build/tmp/npn_$*) $(KLAYOUT) -rd nx=$(subst _,$(comma),$*) -rd out=$@ -r layout/npn13g2.py

# rppd resistor named by its w and l in um (rppd_w1p80_l0p50)
build/npn/rppd_w%.gds: layout/rppd.py
	@mkdir -p $(@D) build/tmp/rppd_w$*
	TMPDIR=$(abspath build/tmp/rppd_w$*) $(KLAYOUT) -rd w=$(word 1,$(subst p,.,$(subst _l, ,$*))) \
	    -rd l=$(word 2,$(subst p,.,$(subst _l, ,$*))) -rd out=$@ -r layout/rppd.py

# CELL LAYOUTS
.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.tcl $(LAYOUT) $(NPN) $(RPPD)
	@mkdir -p $(@D) build/logs
	@rm -f $@
	@$(MAGIC) layout/run.tcl cells/$*/$*.tcl </dev/null >build/logs/$*.magic.log 2>&1 \
	    || { grep -h "layout:" build/logs/$*.magic.log; exit 1; }
	@$(TCLSH) layout/magic_log.tcl build/logs/$*.magic.log
	@grep -h "magic drc:" build/logs/$*.magic.log

# LEF
build/lef/vultar.lef: $(GDS) lef/write_lef.tcl lef/lefout.tcl layout/magic_log.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
	@mkdir -p $(@D) build/logs
	@rm -f $@
	@$(MAGIC) lef/write_lef.tcl $@ $(CELLS) </dev/null >build/logs/lef.magic.log 2>&1 \
	    || { grep -h "write_lef:" build/logs/lef.magic.log; exit 1; }
	@$(TCLSH) layout/magic_log.tcl build/logs/lef.magic.log

lef: build/lef/vultar.lef

# EXTRACTION AND CHARACTERISATION
build/extracted/%.spice: build/gds/%.gds build/lef/vultar.lef signoff/vultar.toml
	@mkdir -p $(@D) build/logs
	@signoff extract signoff/vultar.toml $* >build/logs/$*.extract.log 2>&1 || { cat build/logs/$*.extract.log; exit 1; }
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/char/%.result: build/extracted/%.spice $(CHAR)
	@mkdir -p $(@D)
	$(TCLSH) char/char.tcl $* $< $@

build/lib/vultar_%.lib: $(RESULTS) char/liberty.tcl build/lef/vultar.lef
	$(TCLSH) char/liberty.tcl lib $* build/lef/vultar.lef $@ $(RESULTS)

build/reports/supply_%.csv: $(RESULTS) char/liberty.tcl
	$(TCLSH) char/liberty.tcl supply $* $@ $(RESULTS)

build/reports/levels.csv: $(RESULTS) char/liberty.tcl
	$(TCLSH) char/liberty.tcl levels $@ $(RESULTS)

build/verilog/%.v: build/lib/vultar_typ_1p20V_25C.lib char/liberty.tcl char/liberty_read.tcl char/cells.tcl
	$(TCLSH) char/liberty.tcl verilog $* $< $@

EXTRACTED := $(CELLS:%=build/extracted/%.spice)
.SECONDARY: $(EXTRACTED)

characterise: $(EXTRACTED) $(LIBS) $(SUPPLY) build/reports/levels.csv $(VERILOG)

timed-characterise:
	@$(call TIMED,$(MAKE) -j2 characterise,char)

# DATASHEETS
# A cell with two outputs shows one of them
DATASHEET_vultar_pfd_1 := -pin UP

.PHONY: datasheets
datasheets: characterise
	@set -e; $(foreach cell,$(CELLS),$(TCLSH) doc/cells/char_figures.tcl $(DATASHEET_$(cell)) $(cell) doc/cells $(SUPPLY) build/reports/levels.csv;)

# Collector current against load and drive beside the kit's buffers, on the
# extracted netlist. The supply column is read from the supply table.
.PHONY: drive
drive: build/extracted/vultar_binv_1.spice doc/cells/drive.tcl doc/cells/char_figures.tcl $(CHAR) doc/cells/vultar_binv_1_supply.rst
	$(TCLSH) doc/cells/drive.tcl -target drive $< doc/cells

# Decap of every cell from a run on its extracted netlist, against Cox x W x L
.PHONY: decap
decap: $(EXTRACTED) doc/cells/decap.tcl char/spice.tcl char/corners.tcl signoff/vultar.limits.toml
	$(TCLSH) doc/cells/decap.tcl -target decap doc/cells $(EXTRACTED)

# A line of vultar_tdcdly_1 beside lines of sg13g2_buf_1 and of sg13g2_inv_1
# pairs, on the extracted netlist at every corner. Not run by CI.
.PHONY: tdcline
tdcline: build/extracted/vultar_tdcdly_1.spice build/lef/vultar.lef doc/cells/tdc_line.tcl benches/tdc_line.sp benches/tdc_edges.sp $(CHAR)
	$(TCLSH) doc/cells/tdc_line.tcl -target tdcline $< doc/cells reports

# Committed copies of generated views, for the block flow and for [[rebuilt]]
commit-views: build/lef/vultar.lef characterise
	cp build/lef/vultar.lef lef/vultar.lef
	mkdir -p lib reports
	cp $(LIBS) lib/
	cp $(SUPPLY) build/reports/levels.csv reports/
	$(foreach cell,$(CELLS),cp build/verilog/$(cell).v cells/$(cell)/$(cell).v;)

# TESTS AND SIGN-OFF
test: unit signoff

# Each step leaves its wall time in build/times for reports/ci_times.md
TIMED = mkdir -p build/times; start=$$(date +%s%N); status=0; $(1) || status=$$?; \
	echo $$(( ($$(date +%s%N) - start) / 1000000 )) >build/times/$(2).ms; exit $$status

timed-views:
	@$(call TIMED,$(MAKE) -j2 views,views)

unit: views characterise
	@$(call TIMED,$(TCLSH) tests/all.tcl,unit)

signoff: views characterise
	@echo "Open items (signoff/pending):"
	@sed 's/^/    /' signoff/pending
	@$(call TIMED,signoff run signoff/vultar.toml,signoff)

pending:
	@cat signoff/pending

clean:
	rm -rf build
