PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3
CONFIG := signoff/clavik.toml

.PHONY: all deps ctrl pace probes gds extracted png channel test signoff plots clean crossings supply-shares

all: ctrl pace probes

# python packages the measurements and tests import
deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

# control logic, synthesised to the kit's standard cells
ctrl: cells/clavik_ctrl.spice

build/ctrl/clavik_ctrl.json: rtl/clavik_ctrl.sv
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -p "read_slang $<; synth -top clavik_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
	  insbuf -buf sg13g2_buf_1 A X; opt_clean -purge; autoname; stat -liberty $(LIBERTY); write_json $@"

cells/clavik_ctrl.spice: build/ctrl/clavik_ctrl.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< --top clavik_ctrl --kit $(STDCELL)/spice/sg13g2_stdcell.spice \
	  --source rtl/clavik_ctrl.sv -o $@

# time points after the rising edge of en, for the transient benches, and over the channel benches' supply ramps
pace: benches/pace.inc benches/ramp_pace.inc

benches/pace.inc: scripts/pace.py
	$(PYTHON) scripts/pace.py -o $@

benches/ramp_pace.inc: scripts/pace.py
	$(PYTHON) scripts/pace.py --ramp -o $@

# collector and emitter probes of every npn13G2, and the input units of the halves as extracted, for the benches
probes: benches/npn_probes.inc benches/half_probes.inc

benches/npn_probes.inc: $(wildcard cells/*.spice) scripts/npn_probes.py
	$(PYTHON) scripts/npn_probes.py --cells cells -o $@

benches/half_probes.inc: build/extracted/clavik_core.spice scripts/half_probes.py
	$(PYTHON) scripts/half_probes.py $< -o $@

build/extracted/clavik_core.spice: build/gds/clavik_core.gds cells/clavik_core.spice cells/clavik_half.spice
	signoff extract signoff/core.toml clavik_core

# the extracted core as the channel simulates it: self-heating off in every npn13G2, as in the schematic,
# because the kit's default (selft=1) stalls the transient as the currents start from zero in the cold
extracted: build/extracted/clavik_core_sim.spice

build/extracted/clavik_core_sim.spice: build/extracted/clavik_core.spice
	sed -E 's/^([Xx][^ ]* ([^ ]+ ){4}npn13g2( .*)?)$$/\1 selft=0/I' $< > $@
	test "$$(grep -ci ' npn13g2 .*selft=0$$' $@)" = "$$(grep -ci ' npn13g2' $<)"

# drawn core, from the kit's cells and pcells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

gds: build/gds/clavik_core.gds

build/gds/clavik_core.gds: layout/clavik_core.py
	mkdir -p build/gds
	klayout -zz -r layout/clavik_core.py

png: doc/core_layout.png

doc/core_layout.png: build/gds/clavik_core.gds layout/core_png.py
	klayout -zz -r layout/core_png.py

# the whole channel at the typical corner
channel: deps ctrl probes gds extracted
	signoff sim $(CONFIG) channel --corner tt

# each block's share of the 1 MHz supply tone at the output, tt without mismatch, floor and 20 uA peak;
# two ngspice runs side by side, about 25 minutes
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
SHARES := build/shares

# the product's top with one vdd pin for each block, so that a tone can reach one block's supply alone
$(SHARES)/clavik_top_supplies.spice: cells/clavik_top.spice
	mkdir -p $(SHARES)
	sed -E -e 's/^\.subckt clavik_top (.*) vdd vddd vss/.subckt clavik_top_supplies \1 vdd_shift vdd_bias vdd_split vdd_env vdd_core vdd_sub vddd vss/' \
	  -e 's/ vdd vss clavik_(shift|bias|split|env|core|sub)$$/ vdd_\1 vss clavik_\1/' \
	  -e 's/^\.ends clavik_top/.ends clavik_top_supplies/' -e 's#^\.include #.include $(CURDIR)/cells/#' $< > $@
	grep -q "vdd_sub vss clavik_sub" $@ && ! grep -Eq " vdd vss clavik_" $@

supply-shares: deps ctrl probes $(SHARES)/clavik_top_supplies.spice
	for level in floor signal; do \
	  mkdir -p $(SHARES)/$$level; \
	  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi $(OSDI)/mosvar.osdi\nosdi $(OSDI)/psp103.osdi\nosdi $(OSDI)/psp103_nqs.osdi\nosdi $(OSDI)/r3_cmc.osdi\n' \
	    > $(SHARES)/$$level/.spiceinit; \
	  { echo "clavik supply tone shares, tt, $$level"; \
	    for lib in "cornerMOSlv.lib mos_tt" "cornerMOShv.lib mos_tt" "cornerRES.lib res_typ" "cornerCAP.lib cap_typ" \
	      "cornerHBT.lib hbt_typ" "cornerDIO.lib dio_tt"; do set -- $$lib; echo ".lib $(MODELS)/$$1 $$2"; done; \
	    echo ".option seed=1 method=gear reltol=1e-3 trtol=1 rshunt=1e12"; \
	    echo ".temp 27"; \
	    echo ".param vdd=3.3 vddd=1.2 ipk=$$( [ $$level = floor ] && echo 0 || echo 20u )"; \
	    echo ".include $(STDCELL)/spice/sg13g2_stdcell.spice"; \
	    echo ".include $(CURDIR)/$(SHARES)/clavik_top_supplies.spice"; \
	    echo ".include $(CURDIR)/cells/clavik_half.spice"; \
	    echo ".include $(CURDIR)/benches/supply_shares.sp"; \
	    echo ".end"; } > $(SHARES)/$$level/run.sp; \
	  (cd $(SHARES)/$$level && ngspice -b run.sp > run.log 2>&1) & \
	done; wait
	SIGNOFF_DIR=$(SHARES) $(PYTHON) scripts/measure.py supply_shares

test: deps ctrl probes
	$(PYTHON) -m pytest -q tests

signoff: deps ctrl probes gds extracted
	signoff run $(CONFIG)

clean:
	rm -rf build

# datasheet curves from the last sign-off run's tables
plots:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plot_datasheet.py --ac build/signoff/clavik/spec/ac/tt/ac.dat \
	  --thd build/signoff/clavik/spec/thd/tt/thd.dat --label "$(LABEL)" -o doc

# the crossings of the supply, temperature and process ranges, outside CI; one bench per job, its corners in turn
CROSSINGS := slow_cold_high fast_hot_low wcs_ff_hot bcs_ss_cold
CROSSING_BENCHES := ac noise idle thd
CROSSING_JOBS ?= 4

crossings: deps ctrl probes gds extracted
	mkdir -p build/crossings
	$(MAKE) -j$(CROSSING_JOBS) $(addprefix build/crossings/,$(addsuffix .txt,$(CROSSING_BENCHES)))
	cat $(addprefix build/crossings/,$(addsuffix .txt,$(CROSSING_BENCHES)))

build/crossings/%.txt: FORCE
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $* --corner $$corner 2>&1 | grep -E "^$* |^row " || echo "$* $$corner: no figure"; \
	done > $@

.PHONY: FORCE
FORCE:
