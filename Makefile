# ============================================================================
# Makefile                  DIGSOS simulation, tests and sign-off
# ============================================================================

export PATH := $(CURDIR)/build/venv/bin:$(PATH)

CORNER  ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME  ?= /opt/orfs/flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac500 ac2k ac8k thd2k tone8k noise8k psrr offset500 power8k step8k step500 \
           startup ota_char bias_char
BAND4_BENCHES := band4_ac500 band4_ac8k band4_thd2k band4_noise8k band4_power8k band4_step500

# runs outside CI, on the schematic unless VIEW= asks for the drawn cells
VIEW        ?= --schematic
JOBS        ?= 4
SIGNOFF_SIM := signoff sim -j $(JOBS) $(VIEW)
CORNERS     := tt,slow_cold,fast_hot
CROSSINGS   := ss_hot_low,ff_hot_low,ss_cold_low,ff_cold_high
SPLITS      := ota bias

.PHONY: setup sim netlists layout model logic cosim test pytest signoff margin widthterm qsplit crossings \
        modelcrossings \
        $(BENCHES) $(BAND4_BENCHES)

# environment
setup:
	bash .ci/setup

# main job: the whole section at one corner
sim: ac500 ac8k tone8k

# leaf netlists typed out from their sizes
netlists:
	python3 spice/cells.py

# drawn core, build/layout/CELL.gds
layout:
	$(PYTHON_EXE) layout/draw_core.py

# tanh OTA model, build/model/ota.osdi
model:
	mkdir -p build/model
	openvaf model/ota.va -o build/model/ota.osdi

# one bench at one corner, for example: make ac500 CORNER=fast_hot
$(BENCHES): layout model
	signoff sim signoff/digsos.toml $@ --corner $(CORNER)

# one band4 bench at one corner, for example: make band4_ac8k CORNER=tt
$(BAND4_BENCHES): layout model
	signoff sim signoff/band4.toml $@ --corner $(CORNER)

# trim_ctrl testbench under Icarus, with the kit's model of its clock gate
CELL_MODELS := $(FLOW_HOME)/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v

logic:
	mkdir -p build/logic
	iverilog -g2012 -s trim_ctrl_tb -o build/logic/trim_ctrl_tb.vvp rtl/trim_ctrl.sv \
	    benches/trim_ctrl_tb.sv -l $(CELL_MODELS) 2>build/logic/iverilog.log \
	    || { cat build/logic/iverilog.log; exit 1; }
	vvp -n build/logic/trim_ctrl_tb.vvp

# trim register for d_cosim in benches/interface.sp
cosim: build/logic/trim_ctrl_cosim.vvp

build/logic/trim_ctrl_cosim.vvp: benches/trim_ctrl_cosim.sv rtl/trim_ctrl.sv $(CELL_MODELS)
	mkdir -p build/logic
	iverilog -g2012 -s trim_ctrl_cosim -o $@ benches/trim_ctrl_cosim.sv rtl/trim_ctrl.sv \
	    -l $(CELL_MODELS)

# measurement tests
pytest:
	python3 -m pytest -q tests

# every configuration, whole, then the open list
signoff: layout model cosim
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

# 1/Q margin at 500 Hz, 100 samples at every corner
margin: layout
	mkdir -p build/margin
	$(SIGNOFF_SIM) signoff/digsos.toml ac500 --corner $(CORNERS) --samples 100 \
	    --out build/margin/run > build/margin/ac500.log 2>&1; \
	status=$$?; grep -E "mismatch:|^row q_" build/margin/ac500.log; \
	cp build/margin/run/spec/values.csv build/margin/values.csv; exit $$status

# the kit's width term alone, then every term but it, 100 samples
widthterm:
	mkdir -p build/widthterm
	python3 sweeps/mismatch_kit.py build/widthterm/kit_width delvto,factuo,dl
	python3 sweeps/mismatch_kit.py build/widthterm/kit_rest dw
	@status=0; for kit in width rest; do \
	    PDK_ROOT=$(CURDIR)/build/widthterm/kit_$$kit $(SIGNOFF_SIM) signoff/digsos.toml ac500 \
	        --corner tt,slow_cold --samples 100 --out build/widthterm/$$kit \
	        > build/widthterm/$$kit.log 2>&1 || status=1; \
	    echo "---- $$kit"; grep -E "mismatch:" build/widthterm/$$kit.log; \
	done; exit $$status

# Q spread with mismatch on the OTAs only, then on the bias chain only
qsplit:
	@status=0; for group in $(SPLITS); do \
	    python3 spice/cells.py --mismatch $$group build/qsplit/$$group || exit 1; \
	    sed -E 's/(cap_cmim) /\1 mm_ok=0 /' spice/node_cap.spice > build/qsplit/$$group/node_cap.spice; \
	    grep -q "cap_cmim mm_ok=0" build/qsplit/$$group/node_cap.spice || exit 1; \
	    $(SIGNOFF_SIM) -D group=$$group sweeps/qsplit.toml ac500 --corner tt --samples 30 \
	        --out build/qsplit/$$group/run > build/qsplit/$$group.log 2>&1 || status=1; \
	    echo "---- $$group"; grep -E "mismatch:" build/qsplit/$$group.log; \
	done; exit $$status

# shortest benches at the four crossings of the corner ranges, no mismatch
crossings: layout
	mkdir -p build/crossings
	$(SIGNOFF_SIM) sweeps/crossings.toml ac500 ac8k ota_char bias_char \
	    --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings/run > build/crossings/crossings.log 2>&1; \
	status=$$?; grep -E "^(ac500|ac8k) |^row" build/crossings/crossings.log; exit $$status

# model against the transistors at the two crossings that move f0 most,
# extracted cells
modelcrossings: layout model
	mkdir -p build/modelcrossings
	signoff sim -j $(JOBS) sweeps/crossings.toml model --corner ss_cold_low,ff_hot_low \
	    --out build/modelcrossings/run > build/modelcrossings/model.log 2>&1; \
	status=$$?; grep -E "^model |^row" build/modelcrossings/model.log; exit $$status

# datasheet plots, extracted, tt; band4's 2 kHz setting is a bench of
# sweeps/band4model.toml, because no band4 row takes it
.PHONY: datasheet
datasheet: layout model
	signoff sim -j 2 signoff/digsos.toml ac500 ac2k ac8k noise8k step8k psrr model \
	    --corner tt --samples 0 --out build/datasheet
	signoff sim -j 2 signoff/band4.toml band4_ac500 band4_ac8k \
	    --corner tt --samples 0 --out build/datasheet/band4
	signoff sim -j 2 sweeps/band4model.toml band4_ac2k \
	    --corner tt --samples 0 --out build/datasheet/band4_2k
	python3 doc/plots.py build/datasheet doc

# Q against f0 at each setting's IQ/IF, and the IQ/IF for Q = 2, extracted;
# the record for the plots goes to doc/qtrack.toml
.PHONY: qtrack thdsweep
qtrack: layout model
	mkdir -p build/qtrack
	signoff sim -j $(JOBS) sweeps/qtrack.toml qtrack --corner $(CORNERS) --samples 0 \
	    --out build/qtrack/run > build/qtrack/qtrack.log 2>&1; \
	status=$$?; grep -E "^qtrack " build/qtrack/qtrack.log; \
	test $$status -eq 0 && python3 sweeps/qtrack.py collect build/qtrack/run doc/qtrack.toml

# lowpass THD against amplitude on the transistors beside the model's, 2 kHz
# setting, extracted, three corners; the record goes to doc/thd_amplitude.toml
thdsweep: layout model
	mkdir -p build/thdsweep
	signoff sim -j $(JOBS) sweeps/thdsweep.toml thd2k_sweep model --corner $(CORNERS) --samples 0 \
	    --out build/thdsweep/run > build/thdsweep/thdsweep.log 2>&1; \
	status=$$?; grep -E "^(thd2k_sweep|model) " build/thdsweep/thdsweep.log; \
	test $$status -eq 0 && python3 sweeps/thdsweep.py collect build/thdsweep/run doc/thd_amplitude.toml

# section with IF or IQ left open, three corners
.PHONY: pins
pins: layout model
	mkdir -p build/pins
	signoff sim -j 2 sweeps/pins.toml pins_open --corner $(CORNERS) --samples 0 \
	    --out build/pins/run > build/pins/pins.log 2>&1; \
	status=$$?; grep -E "^pins_open " build/pins/pins.log; exit $$status

# trim bench at the four crossings, then 30 samples of mismatch at tt; the
# record for the trim plot goes to doc/trim_record.toml
.PHONY: trimcrossings
trimcrossings: layout model
	mkdir -p build/trimcrossings
	@status=0; \
	signoff sim -j $(JOBS) $(VIEW) sweeps/crossings.toml trim --corner $(CROSSINGS) --samples 0 \
	    --out build/trimcrossings/crossings > build/trimcrossings/crossings.log 2>&1 || status=1; \
	signoff sim -j $(JOBS) $(VIEW) signoff/digsos.toml trim --corner tt --samples 30 \
	    --out build/trimcrossings/mismatch > build/trimcrossings/mismatch.log 2>&1 || status=1; \
	grep -E "^trim |mismatch:|^row" build/trimcrossings/crossings.log build/trimcrossings/mismatch.log; \
	python3 sweeps/samples.py build/trimcrossings/mismatch/spec/trim tt 30 || status=1; \
	python3 sweeps/trimrecord.py build/trimcrossings doc/trim_record.toml || status=1; \
	exit $$status

# operating range: power by setting and code, input common mode, and the
# IQ/IF at which step500 and step8k stop settling
.PHONY: powercodes commonmode qlimit qlimit8k
powercodes: layout model
	mkdir -p build/operating
	signoff sim -j $(JOBS) $(VIEW) sweeps/operating.toml power_codes --corner $(CORNERS) --samples 0 \
	    --out build/operating/power > build/operating/power.log 2>&1; \
	status=$$?; grep -E "^power_codes " build/operating/power.log; exit $$status

commonmode: layout model
	mkdir -p build/operating
	signoff sim -j $(JOBS) $(VIEW) sweeps/operating.toml commonmode8k --corner slow_cold,fast_hot --samples 0 \
	    --out build/operating/commonmode > build/operating/commonmode.log 2>&1; \
	status=$$?; grep -E "^commonmode8k " build/operating/commonmode.log; exit $$status

qlimit: layout model
	mkdir -p build/operating
	signoff sim -j $(JOBS) $(VIEW) sweeps/operating.toml step500_iq --corner $(CORNERS) --samples 0 \
	    --out build/operating/qlimit > build/operating/qlimit.log 2>&1; \
	status=$$?; grep -E "^step500_iq " build/operating/qlimit.log; exit $$status

qlimit8k: layout model
	mkdir -p build/operating
	signoff sim -j $(JOBS) $(VIEW) sweeps/operating.toml step8k_iq --corner $(CORNERS) --samples 0 \
	    --out build/operating/qlimit8k > build/operating/qlimit8k.log 2>&1; \
	status=$$?; grep -E "^step8k_iq " build/operating/qlimit8k.log; exit $$status

# start-up with the bias 1 ms late and from a 10 ms supply ramp, beside the
# signed-off bench, three corners; a line per run with its operating point
.PHONY: startups
startups: layout model
	mkdir -p build/records/startups
	@status=0; \
	signoff sim -j $(JOBS) $(VIEW) signoff/digsos.toml startup --corner $(CORNERS) --samples 0 \
	    --out build/records/startups/signed > build/records/startups/signed.log 2>&1 || status=1; \
	signoff sim -j $(JOBS) $(VIEW) sweeps/startup.toml startup_bias_late startup_ramp10m \
	    --corner $(CORNERS) --samples 0 \
	    --out build/records/startups/added > build/records/startups/added.log 2>&1 || status=1; \
	python3 sweeps/startups.py summary build/records/startups/signed || status=1; \
	python3 sweeps/startups.py summary build/records/startups/added || status=1; \
	exit $$status

# Q at trim codes 0 and 15 under 30 samples at the fast corners, then step8k
# at code 15 on the same samples. At code 15 the f0 rows miss on the fast
# corners, as the untrimmed end of the range must, so the AC run's status is
# left out and codeends.py checks instead that every sample printed its Q.
.PHONY: codeends
codeends: layout model
	mkdir -p build/records/codeends
	@status=0; \
	signoff sim -j $(JOBS) $(VIEW) sweeps/crossings.toml ac500 ac8k --corner fast_hot,ff_cold_high \
	    --samples 30 --at trim_code=0,15 \
	    --out build/records/codeends/ac > build/records/codeends/ac.log 2>&1; \
	signoff sim -j $(JOBS) $(VIEW) sweeps/crossings.toml step8k --corner ff_cold_high \
	    --samples 30 --at trim_code=15 \
	    --out build/records/codeends/step > build/records/codeends/step.log 2>&1 || status=1; \
	grep -E "^row" build/records/codeends/ac.log build/records/codeends/step.log; \
	python3 sweeps/codeends.py 30 build/records/codeends/ac build/records/codeends/step || status=1; \
	exit $$status

# supply rejection at the three corners, which the sign-off does not run
.PHONY: psrrcorners
psrrcorners: layout model
	mkdir -p build/records/psrr
	signoff sim -j $(JOBS) $(VIEW) signoff/digsos.toml psrr --corner $(CORNERS) --samples 0 \
	    --out build/records/psrr/run > build/records/psrr/psrr.log 2>&1; \
	status=$$?; grep -E "^psrr " build/records/psrr/psrr.log; exit $$status

# f0 and Q with 0 to 2 pF added on LP, then on BP, both settings, three
# corners; the record goes to doc/output_load.toml
OUTPUT_LOADS := 0,0.5p,1p,2p

.PHONY: outputload
outputload: layout model
	mkdir -p build/records/outputload
	@status=0; for output in lp bp; do \
	    signoff sim -j $(JOBS) $(VIEW) signoff/digsos.toml ac500 ac8k --corner $(CORNERS) --samples 0 \
	        --at $${output}_extra=$(OUTPUT_LOADS) --out build/records/outputload/$$output \
	        > build/records/outputload/$$output.log 2>&1 || status=1; \
	done; \
	python3 sweeps/outputload.py doc/output_load.toml build/records/outputload/lp \
	    build/records/outputload/bp || status=1; \
	exit $$status

# band4 step on the 500 Hz setting under 30 samples of mismatch at every
# corner, extracted; the record goes to doc/band4_mismatch.toml
.PHONY: band4mismatch band4model band4sections
band4mismatch: layout model
	mkdir -p build/records/band4mismatch
	@status=0; \
	signoff sim -j $(JOBS) signoff/band4.toml band4_step500 --corner $(CORNERS) --samples 30 \
	    --out build/records/band4mismatch/run > build/records/band4mismatch/step.log 2>&1 || status=1; \
	grep -E "mismatch:|^row" build/records/band4mismatch/step.log; \
	python3 sweeps/band4records.py mismatch build/records/band4mismatch/run doc/band4_mismatch.toml \
	    --samples 30 || status=1; \
	exit $$status

# two model sections in cascade against band4 at every corner, extracted;
# the record goes to doc/band4_model.toml
band4model: layout model
	mkdir -p build/records/band4model
	@status=0; \
	signoff sim -j $(JOBS) sweeps/band4model.toml band4model --corner $(CORNERS) --samples 0 \
	    --out build/records/band4model/run > build/records/band4model/model.log 2>&1 || status=1; \
	grep -E "^band4model " build/records/band4model/model.log; \
	python3 sweeps/band4records.py model build/records/band4model/run doc/band4_model.toml || status=1; \
	exit $$status

# each section's f0, Q and peak shortfall inside band4 at every corner,
# extracted, to doc/band4_sections.toml; then the shape rows' bounds that
# sweeps/band4bounds.py derives from them
band4sections: layout model
	mkdir -p build/records/band4sections
	@status=0; \
	signoff sim -j $(JOBS) sweeps/band4model.toml band4_sections500 band4_sections8k --corner $(CORNERS) \
	    --samples 0 --out build/records/band4sections/run > build/records/band4sections/sections.log 2>&1 \
	    || status=1; \
	python3 sweeps/band4records.py sections build/records/band4sections/run doc/band4_sections.toml \
	    || status=1; \
	python3 sweeps/band4bounds.py doc/band4_sections.toml || status=1; \
	exit $$status

# every record of the datasheet on the drawn section, one after another,
# then the core-minutes of their runs
RECORDS := psrrcorners crossings margin trimcrossings qtrack thdsweep powercodes commonmode \
           qlimit qlimit8k codeends startups outputload band4sections band4mismatch band4model
RECORD_RUNS := build/records/psrr/run build/crossings/run build/margin/run \
               build/trimcrossings/crossings build/trimcrossings/mismatch build/qtrack/run \
               build/thdsweep/run build/operating/power build/operating/commonmode \
               build/operating/qlimit build/operating/qlimit8k build/records/codeends/ac \
               build/records/codeends/step build/records/startups/signed \
               build/records/startups/added build/records/outputload/lp build/records/outputload/bp \
               build/records/band4sections/run build/records/band4mismatch/run build/records/band4model/run

.PHONY: records
records:
	@status=0; for record in $(RECORDS); do \
	    echo "==== $$record"; \
	    $(MAKE) --no-print-directory $$record VIEW= || { echo "==== $$record failed"; status=1; }; \
	done; \
	python3 sweeps/citime.py $(RECORD_RUNS) || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# trim_ctrl through the OpenROAD flow
# ----------------------------------------------------------------------------

FLOW_CORES ?= 1
FLOW_MAKE  := $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk NUM_CORES=$(FLOW_CORES)
FLOW_LOG   := build/flow/flow.log

# RTL to GDS from a clean folder, the typical corner on its own and the
# final CDL, then the figures, the equivalence run and the LVS
.PHONY: flow
flow:
	@rm -rf build/flow
	@mkdir -p build/flow
	@$(FLOW_MAKE) > $(FLOW_LOG) 2>&1 || { tail -n 30 $(FLOW_LOG); exit 1; }
	@$(FLOW_MAKE) run RUN_SCRIPT=$(CURDIR)/flow/corners.tcl RUN_LOG_NAME_STEM=6_corners_typ \
	    >> $(FLOW_LOG) 2>&1 || { tail -n 30 $(FLOW_LOG); exit 1; }
	@$(FLOW_MAKE) $(CURDIR)/build/flow/results/ihp-sg13g2/trim_ctrl/base/6_final.cdl \
	    >> $(FLOW_LOG) 2>&1 || { tail -n 30 $(FLOW_LOG); exit 1; }
	@python3 flow/report.py
