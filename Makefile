# lawfulresidue: logic build, bench and cosim library, sign-off.
#
#   make test        the whole sign-off (every bench at every corner, the logic bench); its last line is the verdict
#   make sim BENCH=residue CORNER=tt   one bench at one corner while designing
#   make lint        Verilator lint (-Wall) of the logic and the cosim wrapper
#   make synth       Yosys reads the logic (read_slang) and synthesises the top
#   make logic_tb    builds and runs the command bench; prints failures = N, cases = M
#   make reset_test  the logic's reset test in Icarus: no output X or Z during or after reset
#   make cosim       builds the d_cosim shared library $(COSIM_DIR)/lawfulresidue_cosim.so
#   make cosim_smoke runs sim/cosim_smoke.sp on that library (inside $(COSIM_DIR))
#   make replay      builds the replay of recorded decisions (sim/replay_tb.sv) into $(REPLAY_DIR), for converter_dc
#   make demo        runs the whole-converter bench converter_dc at tt through signoff and prints the eight codes
#   make mismatch    outside CI: converter_dc (3 samples) and residue (5 samples) under mismatch at tt
#   make converter_fast  outside CI: converter_dc at 12 MHz (1 MS/s) at the three corners (stretch row fast_dc_levels)
#   make crossings   outside CI: each block's shortest bench at the crossed corners of sweeps/crossings.toml (schematics)
#   make layout      draws the core (layout/core.py): build/layout/opamp.gds, mdac.gds and core.gds (both abutting)
#
# A_PRESET, B_PRESET: the weights a_A, a_B given to the cosim library, unsigned, 30 fractional bits
# (0.5 = 536870912 = 2**29).

BUILD     ?= build
COSIM_DIR ?= $(BUILD)/cosim
TB_DIR    ?= $(BUILD)/logic_tb
A_PRESET  ?= 536870912
B_PRESET  ?= 536870912
VERILATOR ?= verilator
NGSPICE   ?= ngspice
YOSYS     ?= yosys

# Package first: Verilator reads the files in this order.
RTL := rtl/lawfulresidue_pkg.sv rtl/cgate.sv rtl/seq.sv rtl/lfsr.sv rtl/dither.sv rtl/correct.sv rtl/correlate.sv \
  rtl/test_port.sv rtl/lawfulresidue_logic.sv
COSIM_TOP := sim/lawfulresidue_cosim.v
LOGIC_TB  := tests/logic_run.sv tests/logic_conv.sv tests/logic_test.sv tests/logic_tb.sv

.PHONY: print-rtl flow lint synth logic_tb reset_test cosim cosim_smoke demo clean test sim mismatch crossings layout amp_op replay \
  converter_fast

CORNER ?= tt

# klayout.db (the layout scripts) comes with $(PYTHON_EXE)
PYTHON_EXE ?= python3

# GDS goes into build/layout/ only, never committed
layout:
	$(PYTHON_EXE) layout/core.py

# The sign-off, every configuration in signoff/: the drawn core (core.toml: drc, lvs, pex, its rows and fault),
# then the converter (lawfulresidue.toml). Only a last line SIGNOFF PASS is signed off; SIGNOFF OPEN (exit 0)
# means every failure is on signoff/pending. Reports: build/signoff/core/ and build/signoff/lawfulresidue/report.json.
# Both run at once (the core's drc, lvs and pex mostly on one core); the core's report prints first, the
# converter's verdict last. Logs: build/signoff/core.log, build/signoff/lawfulresidue.log.
test: layout
	mkdir -p build/signoff
	signoff run signoff/core.toml > build/signoff/core.log 2>&1 & core=$$!; \
	signoff run signoff/lawfulresidue.toml > build/signoff/lawfulresidue.log 2>&1; lr=$$?; \
	wait $$core; c=$$?; \
	cat build/signoff/core.log; echo; cat build/signoff/lawfulresidue.log; \
	test $$c -eq 0 && test $$lr -eq 0

sim:
	signoff sim signoff/lawfulresidue.toml $(BENCH) --corner $(CORNER)

# the opamp's per-device saturation margins in amp_loop's state (device names: schematic only, no row)
amp_op:
	signoff sim signoff/lawfulresidue.toml amp_op --schematic --corner $(CORNER)

print-rtl:
	@echo $(abspath $(RTL))

# The logic's stock OpenROAD flow on sky130hd (flow/): slack at the slow and fast corners, violations, power
flow:
	sh flow/run.sh

lint:
	$(VERILATOR) --lint-only -Wall $(RTL) --top-module lawfulresidue_logic
	$(VERILATOR) --lint-only -Wall $(RTL) $(COSIM_TOP) --top-module lawfulresidue_cosim

synth:
	mkdir -p $(BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/synth.log -p "read_slang $(RTL); synth -top lawfulresidue_logic; stat"

$(TB_DIR)/Vlogic_tb: $(RTL) $(LOGIC_TB)
	mkdir -p $(TB_DIR)
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -j 2 --Mdir $(TB_DIR) -o Vlogic_tb --top-module logic_tb \
	  $(RTL) $(LOGIC_TB) > $(TB_DIR)/build.log 2>&1 || (cat $(TB_DIR)/build.log; exit 1)

logic_tb: $(TB_DIR)/Vlogic_tb
	$(TB_DIR)/Vlogic_tb +verilator+quiet

# Icarus reset test: every output 0 or 1 while reset is high (other inputs unknown) and after it; prints
# failures = N, cases = M. Icarus ignores `unique` with a warning (kept in the build log).
RESET_DIR ?= $(BUILD)/reset_test
IVERILOG  ?= iverilog
VVP       ?= vvp
reset_test:
	mkdir -p $(RESET_DIR)
	$(IVERILOG) -g2012 -o $(RESET_DIR)/sim $(RTL) tests/logic_reset.sv > $(RESET_DIR)/build.log 2>&1 \
	  || (cat $(RESET_DIR)/build.log; exit 1)
	$(VVP) -n $(RESET_DIR)/sim

# vlnggen (ngspice's script) builds in the current directory, names the library after the first .v file and
# passes the remaining arguments to Verilator; '--' keeps ngspice from reading Verilator's options.
$(COSIM_DIR)/lawfulresidue_cosim.so: $(RTL) $(COSIM_TOP) Makefile
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- $(abspath $(COSIM_TOP)) $(abspath $(RTL)) \
	  --top-module lawfulresidue_cosim -GA_PRESET=$(A_PRESET) -GB_PRESET=$(B_PRESET) > vlnggen.log 2>&1 \
	  || (cat vlnggen.log; exit 1)
	test -f $@ || (cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no library"; exit 1)

cosim: $(COSIM_DIR)/lawfulresidue_cosim.so

# Replay of a transistor run's decisions (benches/converter_dc.py, overrange.py): the cosim wrapper twice, with
# A_PRESET, B_PRESET and with 0.5; built into $(REPLAY_DIR).
REPLAY_DIR ?= $(BUILD)/replay
$(REPLAY_DIR)/Vreplay_tb: $(RTL) $(COSIM_TOP) sim/replay_tb.sv Makefile
	rm -rf $(REPLAY_DIR) && mkdir -p $(REPLAY_DIR)
	$(VERILATOR) --binary --timing --timescale 1ns/1ps -j 1 --Mdir $(REPLAY_DIR) -o Vreplay_tb --top-module replay_tb \
	  -GA_PRESET=$(A_PRESET) -GB_PRESET=$(B_PRESET) $(RTL) $(COSIM_TOP) sim/replay_tb.sv > $(REPLAY_DIR)/build.log 2>&1 \
	  || (cat $(REPLAY_DIR)/build.log; exit 1)

replay: $(REPLAY_DIR)/Vreplay_tb

cosim_smoke: $(COSIM_DIR)/lawfulresidue_cosim.so
	cd $(COSIM_DIR) && $(NGSPICE) -b $(abspath sim/cosim_smoke.sp) > cosim_smoke.log 2>&1 \
	  || (cat cosim_smoke.log; exit 1)
	grep -E '^[a-z_]+ += ' $(COSIM_DIR)/cosim_smoke.log

# The whole converter on transistors at eight DC levels (the compact residue run beside the transient's two pieces,
# then the replay; about 10 minutes at tt on four cores); signoff keeps the run in
# build/signoff/lawfulresidue.sim.converter_dc/.
DEMO_LOG := build/signoff/lawfulresidue.sim.converter_dc/spec/converter_dc/tt/command.log
demo:
	rm -f $(DEMO_LOG)
	signoff sim signoff/lawfulresidue.toml converter_dc --corner tt
	@test -f $(DEMO_LOG) || (echo "demo: no log $(DEMO_LOG)"; exit 1)
	@grep -E '^(code_[mp][0-9]|max_err_lsb|power_mw)' $(DEMO_LOG) || (echo "demo: no codes in $(DEMO_LOG)"; exit 1)

clean:
	rm -rf $(TB_DIR) $(COSIM_DIR)

# Sweeps outside CI (design review DR16); their tables land in build/sweeps/*/spec/table.md and values.csv.
SWEEP_CORES ?= 4
CROSSINGS := sf_hot_low,fs_hot_low,sf_cold_high,fs_cold_high,ff_hot_low,ss_cold_high,ss_cold_rclow,ff_hot_rchigh
mismatch: layout
	signoff sim sweeps/mismatch.toml residue converter_dc --corner tt -j $(SWEEP_CORES) --out build/sweeps/mismatch

# The 1 MS/s stretch on transistors (stretch row fast_dc_levels): converter_dc at 12 MHz, weights from the residue
# deck at 12 MHz, at the three corners; figures in build/sweeps/fast/spec/converter_fast/*/command.log.
converter_fast: layout
	signoff sim sweeps/fast.toml converter_fast --corner tt,ss_cold,ff_hot -j $(SWEEP_CORES) --out build/sweeps/fast

crossings:
	signoff sim sweeps/crossings.toml bias ladder bootstrap phases comp_thresholds amp_loop residue \
	  --corner $(CROSSINGS) --samples 0 -j $(SWEEP_CORES) --schematic --out build/sweeps/crossings

# ---- the real-number model (model/, doc/model.md)
#   make model           the model bench at one corner through signoff (block runs, then sndr_db, inl_lsb)
#   make model_testmode  test mode on the model from reset weights to the frame's end, the frame decoded from tdo
#   make model_match FIGURES=FILE   converter_dc's eight levels on the model with the figures of FILE
#   make model_lint      Verilator lint (-Wall) of the model with the logic
.PHONY: model model_testmode model_match model_lint
MODEL_SV := model/model_pkg.sv model/injection.sv model/residue.sv model/opamp_gain.sv model/thresholds.sv \
  model/noise.sv model/stage.sv model/model_tb.sv
model_lint:
	$(VERILATOR) --lint-only -Wall --timing --timescale 1ns/1ps $(RTL) $(MODEL_SV) --top-module model_tb

model: layout
	signoff sim signoff/lawfulresidue.toml model --corner $(CORNER)

model_testmode:
	python3 model/testmode.py

model_match:
	@test -n "$(FIGURES)" || (echo "model_match: FIGURES=FILE (name = value lines, g_a .. c_a1)"; exit 1)
	python3 model/model_match.py --figures $(FIGURES)

# ---- the datasheet's plots (doc/plots.py, matplotlib)
#   make plots [PLOT_RUN=folder] [PLOTS=spectrum,inl_dnl,weights]   doc/img/*.png from a sign-off run folder
#   (spec/<bench>/<corner>/ under it: `make test` writes build/signoff/lawfulresidue)
.PHONY: plots
PLOT_RUN ?= $(BUILD)/signoff/lawfulresidue
PLOTS    ?= spectrum,inl_dnl,weights,dc_levels,residue
plots:
	python3 -c "import matplotlib, numpy" 2>/dev/null || python3 -m pip install --quiet matplotlib numpy
	python3 doc/plots.py $(PLOT_RUN) --only $(PLOTS)
