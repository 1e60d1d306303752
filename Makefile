PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

FLOPS := cusp_tgpff_1 cusp_rppff_1 cusp_cgpff_1
# double-height cells: VDD, VSS, VDD from the bottom, the island around the middle VSS rail
TAPS := cusp_isotap_1
CELLS := $(FLOPS) $(TAPS)
# the kit's flip-flop, characterised beside ours at tt for the README's comparison
KIT_FLOP := sg13g2_dfrbp_1
STAGE := scripts/stage

CORNERS := tt ss ff
# cells whose searches start from both earlier Q states, D equal to Q included
BOTH_STATES := cusp_cgpff_1
# cells whose setup searches where Q switches start after a firing edge and after gated edges
HISTORIES := cusp_cgpff_1
JOBS ?= $(shell nproc)

.PHONY: all check test cells decks kitcells island lef trial lib judge block views signoff pending clean

all: cells decks kitcells island lef trial lib judge block signoff

check: test cells decks kitcells island lef trial lib judge block signoff

test:
	$(STAGE) test $(PYTHON) -m pytest -q tests

cells:
	$(STAGE) cells $(PYTHON) -m cusp.cells.build $(CELLS) --out build/gds

# QA decks on every drawn cell, with each cell's summary printed
decks: cells
	$(STAGE) decks sh -c 'status=0; for cell in $(CELLS); do \
	    $(PYTHON) -m cusp.check build/gds/$$cell.gds --schematic cells/$$cell.spice \
	      --out build/decks || status=$$(( status > $$? ? status : $$? )); done; exit $$status'

# device recognition over every cell of the kit's sg13g2_stdcell, held to the kit's CDL, and the
# isolation and bias decks on each; the antenna cell's two diodes are not MOS devices, so it is
# the one expected mismatch
KIT_UNMATCHED := sg13g2_antennanp

kitcells:
	$(STAGE) kitcells $(PYTHON) -m cusp.decks.kitcells --known $(KIT_UNMATCHED) -o build/decks/kitcells.txt

# the isolated p-well in one row and in two, and cusp_isotap_1, with kit cells and our
# flip-flops beside, above and below, through the kit's DRC and Magic (doc/island_trial.md)
island: cells
	$(STAGE) island $(PYTHON) scripts/island_trial.py --gds build/gds --out build/island

lef: cells
	mkdir -p build/lef
	$(STAGE) lef sh -c '$(PYTHON) -m cusp.views.lef --site build/lef/site.lef && \
	  for cell in $(CELLS); do \
	    $(PYTHON) -m cusp.views.lef build/gds/$$cell.gds --verilog cells/$$cell.v \
	      -o build/lef/$$cell.lef || exit 2; done'

# chains of the drawn flip-flops placed and routed with kit cells, and of the kit's
# sg13g2_sdfbbp_1, whose own horizontal Metal2 wire is the kit's case of it (block/README.md)
KIT_TRIAL := sg13g2_sdfbbp_1

trial: lef
	mkdir -p build/trial
	$(STAGE) trial sh -c 'TRIAL_LEFS="$(CELLS:%=build/lef/%.lef)" TRIAL_CELLS="$(FLOPS) $(KIT_TRIAL)" \
	  TRIAL_TAPS="$(TAPS)" \
	  TRIAL_MIXED=1 TRIAL_OUT=build/trial \
	  openroad -exit -no_init block/trial.tcl > build/trial/openroad.log 2>&1; status=$$?; \
	  cat build/trial/report.txt || tail -20 build/trial/openroad.log; exit $$status'

# Liberty of every corner from the extracted netlists, and the Verilog models from tt.
# The kit's flip-flop goes through the same characteriser at tt only, and never into our Liberty.
lib: cells lef
	mkdir -p build/lib build/verilog
	$(STAGE) lib sh -c 'signoff extract signoff/cusp.toml $(CELLS) $(KIT_FLOP) > build/lib/extract.log && \
	  $(PYTHON) -m cusp.characterise.flop $(FLOPS) --corner $(CORNERS) --both-states $(BOTH_STATES) \
	    --histories $(HISTORIES) --jobs $(JOBS) --out build/char && \
	  for corner in $(CORNERS); do \
	    $(PYTHON) -m cusp.characterise.liberty $(FLOPS:%=build/char/%/$$corner.json) --corner $$corner \
	      --lef build/lef -o build/lib/cusp_$$corner.lib || exit 2; done && \
	  for cell in $(FLOPS); do \
	    $(PYTHON) -m cusp.views.verilog build/lib/cusp_tt.lib $$cell \
	      --describe "$$(sed -n "s|^// $$cell: ||p" cells/$$cell.v | head -1)" \
	      -o build/verilog/$$cell.v || exit 2; done'
	$(STAGE) lib-kit $(PYTHON) -m cusp.characterise.flop $(KIT_FLOP) --corner tt \
	  --tie $(KIT_FLOP):RESET_B=VDD --jobs $(JOBS) --out build/char
	$(PYTHON) -m cusp.characterise.compare $(FLOPS) --kit $(KIT_FLOP) --lef build/lef -o build/char/compare.md

# every setup and hold entry of the tt library, run once more at the fine step
judge: lib
	$(STAGE) judge $(PYTHON) -m cusp.characterise.judge build/lib/cusp_tt.lib $(FLOPS) --corner tt \
	  --both-states $(BOTH_STATES) --histories $(HISTORIES) --jobs $(JOBS) -o build/char/judge_tt.txt

# routed block of the pulsed flip-flops, and the same RTL on kit flip-flops (block/config.mk, block/config_ref.mk)
block: cells
	mkdir -p build/block build/block_ref
	$(STAGE) block sh -c 'block/run.sh block/config.mk build/block > build/block/flow.log 2>&1 || { tail -40 build/block/flow.log; exit 2; }'
	$(STAGE) block-ref sh -c 'block/run.sh block/config_ref.mk build/block_ref > build/block_ref/flow.log 2>&1 || { tail -40 build/block_ref/flow.log; exit 2; }'
	$(PYTHON) block/report.py build/block build/block_ref

# copy rebuilt views over the committed ones
views: lef
	cp build/lef/*.lef lef/
	if [ -d build/lib ]; then mkdir -p lib && cp build/lib/*.lib lib/; fi
	if [ -d build/verilog ]; then cp build/verilog/*.v cells/; fi

signoff:
	$(STAGE) signoff-cusp signoff run signoff/cusp.toml
	$(STAGE) signoff-study signoff run signoff/study.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -E '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
