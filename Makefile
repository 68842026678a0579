# Coedra clock-multiplying PLL: build and test entry points.
#   make netlist   xschem leaf schematics -> netlist/NAME.spice (committed, generated)
#   make model     Verilog-A behavioural blocks -> build/osdi/*.osdi (OpenVAF)
#   make test      the project's own tests beside `signoff run signoff/coedra.toml`
#   make main      the whole transistor loop at tt, M = 7: prints lock and power
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

SCH := $(wildcard xschem/*.sch)
NET := $(patsubst xschem/%.sch,netlist/%.spice,$(SCH))
VA  := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(VA))

.PHONY: all netlist model test main check-netlist clean
all: netlist model

netlist: $(NET)
netlist/%.spice: xschem/%.sch tools/netlist.sh
	tools/netlist.sh $< netlist

# Netlists rebuilt into build/netlist, for the check that the committed ones are current.
build/netlist/%.spice: xschem/%.sch tools/netlist.sh
	tools/netlist.sh $< build/netlist
check-netlist: $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCH))
	@for f in $(NET); do cmp -s $$f build/$$f || { echo "stale: $$f (run make netlist)"; exit 1; }; done; echo "netlists current"

model: $(OSDI)
build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf -o $@ $<

clean:
	rm -rf build

# ---- set-up, the main job and the tests (the README's two commands)
.PHONY: setup
setup:
	bash tools/setup.sh

# The main job: the whole transistor loop at tt, M = 7, 3.5 GHz, settled; prints lock and power.
main: setup netlist lock-tt

# The project's own tests beside the sign-off, then signoff/pending and each bench's time.
# Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending.
# The model is built first, since the sign-off's benches load it. The own tests run at the lowest
# priority, so they take only the cores that the sign-off's runs leave idle; either failing fails
# the target.
OWN_NICE ?= 19
test: setup model
	@status=0; mkdir -p build; \
	nice -n $(OWN_NICE) $(PYTHON) tests/run_tests.py > build/own_tests.log 2>&1 & own=$$!; \
	signoff run signoff/coedra.toml || status=1; \
	wait $$own || status=1; \
	echo "==== the project's own tests"; cat build/own_tests.log; \
	$(PYTHON) tools/ci_report.py || status=1; \
	exit $$status

# The power bench at tt, as the sign-off runs it: settled to its fixed bound, lock and power
.PHONY: lock-tt
lock-tt: netlist
	$(PYTHON) benches/power.py --corner tt

# The power bench's deck at tt with a 5 ps maximum step, printed beside the last 15 ps run (make
# main); its result is recorded in the loop's runtime note.

.PHONY: loop-5ps
loop-5ps:
	test -f build/run/power/tt_t27/figures.txt || $(PYTHON) benches/power.py --corner tt
	LOOP_MAXSTEP=5p $(PYTHON) benches/power.py --corner tt; status=$$?; \
	paste build/run/power/tt_t27/figures.txt build/run/power_5p/tt_t27/figures.txt; exit $$status

# ---- the logic: lint and synthesis to the kit's standard cells (typical corner)
RTL := $(wildcard rtl/*.sv)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: lint synth
lint:
	verilator --lint-only -Wall --top-module coedra_logic $(RTL)
	@echo "lint: clean"

synth: build/synth/coedra_logic.v
	@awk '/Printing statistics/ {cells = ""; flops = 0} / cells$$/ {cells = $$1} \
	  / sg13g2_df/ {flops += $$1} /Chip area/ {area = $$NF} /sequential elements/ {seq = $$(NF-1)} \
	  END {if (cells == "" || area == "") exit 1; \
	  printf "synth: %s cells (%d flip-flops), area %.1f um2 (sequential %.1f um2)\n", cells, flops, area, seq}' build/synth/yosys.log

build/synth/coedra_logic.v: $(RTL)
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang --top coedra_logic $(RTL); \
	  synth -top coedra_logic -flatten; dfflibmap -liberty $(STDCELL_LIB); \
	  abc -liberty $(STDCELL_LIB); opt_clean; stat -liberty $(STDCELL_LIB); \
	  write_verilog -noattr $@"
