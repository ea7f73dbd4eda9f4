# Kedlo build: leaf netlists from xschem, calibration logic for Icarus, tests

export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)

LEAVES := bias dac ring band_bank pulse_gen prescaler mixer
NETLISTS := $(LEAVES:%=build/spice/%.spice) $(LEAVES:%=build/lvs/%.spice)
RTL := rtl/kedlo_cal.sv

.PHONY: all netlists rtl lo check test signoff spread crossed iq-mismatch iq-sweep tempco clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME lacks .xschem
build/spice/%.spice: schematic/%.sch
	@mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

build/lvs/%.spice: schematic/%.sch
	@mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	$(XSCHEM) --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory' -o $(@D) $<
	@test -s $@

rtl: build/rtl/kedlo_cal_cosim.vvp build/rtl/kedlo_cal_tb.vvp

build/rtl/kedlo_cal_cosim.vvp: $(RTL) sim/kedlo_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/kedlo_cal_tb.vvp: $(RTL) sim/kedlo_lo_model.sv sim/kedlo_cal_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# main job: calibration window then lock, whole IP at tt
lo: all
	signoff sim signoff/kedlo.toml top --corner tt --samples 0

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)'; \
	done

check: test signoff

# fixed-code free-running frequency, both bands, four corners
spread: all
	$(PYTHON) -m kedlo.spread

# records kept out of CI for their CPU; JOBS ngspice runs at a time, one thread each
JOBS ?= 8

# shortest benches once at 28 crossed corners (or CROSSED=a,b), table in build/crossed/table.md
crossed: all
	$(PYTHON) -m kedlo.crossed -j $(JOBS) $(if $(CROSSED),--corners $(CROSSED))

# I/Q error over 20 mismatch samples at point 3, tt; SAMPLES=2 for a quick check
SAMPLES ?= 20
iq-mismatch: all
	$(PYTHON) -m kedlo.iq_mismatch -j $(JOBS) --samples $(SAMPLES)

# lock range at offsets of -2 to 2% in 0.5% steps, ss_cold point 4 and ff_cold point 1; SWEEP_JOBS ngspice runs at a time
SWEEP_JOBS ?= 2
iq-sweep: all
	$(PYTHON) -m kedlo.iq_sweep -j $(SWEEP_JOBS)

# code-32 frequency at -20, 27 and 85 C, tt
tempco: all
	signoff sim signoff/kedlo.toml tempco --corner tt --samples 0 --out build/tempco

clean:
	rm -rf build
