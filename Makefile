# The kit's models want ngspice's HSPICE compatibility, as signoff sets for its own runs.
export SPICE_USERINIT_DIR ?= $(abspath benches/spiceinit)

CORNER ?= tt
REAL ?=
DQ_LEVELS ?=
# strobe-burst: delay code (empty for the segment nearest UI/3 at the corner), duty code, toggling preamble cycles
DLY ?=
DUTY ?= 16
TOGGLING ?= 12
# strobe-rx-seeds: seed count and the pad wave of the strobe's true leg
SEEDS ?= 10
WAVE ?= $(BUILD)/$(CORNER)/pad_wave/strobe_pad_wave.dat
BUILD := build
RUN := $(BUILD)/$(CORNER)
LEAVES := mux2 lvstl_drv ctle vref_buf strobe_rx gate_dly dly_line dly_tapbuf dly_ref bbpd sampler clk_load ff_load retime_ff div2
PIP_PACKAGES := numpy scikit-rf==2.3.0 matplotlib==3.11.2 pytest==9.2.0 cocotb==2.1.0
APT_PACKAGES := make tcl8.6 tcllib time
CELLS := $(RUN)/header.spice $(RUN)/cells.spice
DRAWN := dly_line dly_tapbuf
EXTRACTED := $(BUILD)/extracted
MERGED := $(BUILD)/merged
MERGED_CELLS := $(addprefix $(MERGED)/,$(addsuffix .spice,$(DRAWN)))

.PHONY: setup lane test build channel rtl unit signoff dly-layout dly-layout-png bringup lane-shift order driver ctle vref vref-standin vref-offset strobe-rx strobe-rx-trim strobe-rx-mismatch strobe-rx-seeds duty-spread bbpd-tap dly-code gate-dly burst strobe-burst bbpd lock spacing sampler backend offset ctle-large logic model model-params crossings plots sta clean

# SET-UP
setup:
	apt-get update -qq && apt-get install -y -qq $(APT_PACKAGES)
	python3 -m pip install -q $(PIP_PACKAGES)

# MAIN JOB: THE LANE AT TYPICAL
lane: $(MERGED_CELLS)
	signoff sim signoff/verpick.toml lane --corner $(CORNER)

# TESTS
# The unit tests and the build run beside sign-off, which reads neither. Each target's output is printed
# whole when it ends.
test:
	$(MAKE) --no-print-directory -j3 --output-sync=target build unit signoff

build: channel rtl sta

channel:
	mkdir -p $(BUILD)/channel
	python3 channel/fit.py --spice $(BUILD)/channel/channel.spice --plot $(BUILD)/channel/channel_loss.png
	cmp $(BUILD)/channel/channel.spice channel/channel.spice

rtl:
	mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && TMPDIR=/tmp yosys -q -l synth.log -p "read_slang $(abspath rtl)/*.sv; hierarchy -check -top vp_byte; synth -top vp_byte; check -assert; stat" > /dev/null
	grep -E "^ +[0-9]+ cells$$" $(BUILD)/rtl/synth.log | tail -1

unit:
	python3 -m pytest -q tests/test_lanemeas.py tests/test_channel.py tests/test_frontend.py tests/logic/test_check.py tests/test_model.py tests/test_logic_groups.py
	tclsh tests/run_tcl.tcl tests/ctle.test tests/driver_measure.test tests/sampling_measure.test.tcl tests/edges.test tests/arbiters.test \
	    tests/delay_timing.test tests/lock_search.test tests/strobe_rx_measure.test tests/waves.test \
	    tests/crossings.test tests/burst.test tests/lane_deck.test tests/sta_summary.test tests/vref.test tests/strobe_burst.test tests/merge.test tests/bbpd_tap.test
	tclsh tests/slice/test_tools.tcl
	tclsh tests/slice/run.tcl
	tclsh tests/slice/mutants.tcl
	tclsh tests/logic/reset.tcl

signoff: $(MERGED_CELLS)
	signoff run signoff/verpick.toml
	signoff run signoff/dly_line.toml

# DRAWN DELAY LINE
# Magic draws the line and its tap buffer into build/layout. The check reads a flat copy of the GDS,
# as sign-off does, and fails on any error of Magic's full rules. The PNG in doc/ is made from that GDS.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
LAYOUT := $(BUILD)/layout

dly-layout:
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && GDS_OUT=dly_line.gds $(MAGIC) $(abspath layout/dly_line.tcl) > draw.log 2>&1 || { cat draw.log; exit 1; }
	test -s $(LAYOUT)/dly_line.gds
	$(KLAYOUT_PYTHON) layout/flatten.py $(LAYOUT)/dly_line.gds dly_line $(LAYOUT)/flat.gds
	cd $(LAYOUT) && GDS_FLAT=flat.gds $(MAGIC) $(abspath layout/check.tcl) > check.log 2>&1 || { cat check.log; exit 1; }
	grep -E "^SIZE_UM " $(LAYOUT)/draw.log
	grep -E "^(DRC_COUNT|DRC_RULE) " $(LAYOUT)/check.log
	grep -qx "DRC_COUNT 0" $(LAYOUT)/check.log

dly-layout-png: dly-layout
	$(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT)/dly_line.gds doc/dly_line_layout.png

# SYNTHESIS-LEVEL TIMING OF VP_BYTE AT THE SLOW CORNER
# Yosys maps onto the ss_100C_1v60 Liberty and OpenSTA reads the netlist with flow/vp_byte.sdc. Clocks
# are ideal, since no clock tree exists before the flow.
STA_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

sta:
	test -f $(STA_LIBERTY)
	rm -rf $(BUILD)/sta
	mkdir -p $(BUILD)/sta/tmp
	cd $(BUILD)/sta && RTL_DIR=$(abspath rtl) LIBERTY=$(STA_LIBERTY) OUT_DIR=. TMPDIR=$(abspath $(BUILD)/sta/tmp) \
	    yosys -q -l synth.log -c $(abspath flow/synth.tcl) > /dev/null
	LIBERTY=$(STA_LIBERTY) NETLIST=$(BUILD)/sta/vp_byte.v SDC=flow/vp_byte.sdc REPORT=$(BUILD)/sta/timing.rpt \
	    sta -no_init -exit flow/sta.tcl > $(BUILD)/sta/sta.log 2>&1
	! grep -E "^(Error|Warning)" $(BUILD)/sta/sta.log
	tclsh flow/summary.tcl $(BUILD)/sta/timing.rpt

# LOGIC BENCH, NO CORNERS
logic:
	python3 benches/logic.py --dir $(BUILD)/logic

# MODEL AT ONE CORNER, AND THE PARAMETER SETS OF THE LOGIC BENCH
model: $(CELLS)
	python3 benches/model.py --header $(RUN)/header.spice --cells $(RUN)/cells.spice --dir $(RUN)/model --corner $(CORNER)

model-params: $(CELLS)
	python3 -m model.params --corner $(CORNER) --header $(RUN)/header.spice --cells $(RUN)/cells.spice \
	    --dir $(RUN)/model_params --out tests/cases/model_params_$(CORNER).json

# BENCHES OUTSIDE SIGN-OFF, ONE CORNER AT A TIME
$(RUN)/header.spice:
	mkdir -p $(RUN)
	tclsh benches/header.tcl $(CORNER) > $@

# The drawn cells go in as Magic extracts them, in place of their schematics.
$(RUN)/cells.spice: $(foreach cell,$(LEAVES),$(if $(filter $(cell),$(DRAWN)),$(MERGED)/$(cell).spice,analog/$(cell).spice))
	mkdir -p $(RUN)
	cat $^ > $@

$(addprefix $(EXTRACTED)/,$(addsuffix .spice,$(DRAWN))) &: layout/dly_line.tcl layout/flatten.py layout/check.tcl \
	    $(addprefix analog/,$(addsuffix .spice,$(DRAWN))) signoff/verpick.toml
	rm -f $(addprefix $(EXTRACTED)/,$(addsuffix .spice,$(DRAWN)))
	$(MAKE) --no-print-directory dly-layout
	signoff extract signoff/verpick.toml $(DRAWN) -D line_netlist= -D tapbuf_netlist=

# Both configurations simulate Magic's netlists with parallel fingers and units merged.
$(MERGED)/%.spice: $(EXTRACTED)/%.spice layout/merge.tcl
	mkdir -p $(MERGED)
	tclsh layout/merge.tcl $< $@

bringup: $(RUN)/header.spice
	tclsh benches/lane.tcl --bringup benches/bringup/behavioural.spice --header $(RUN)/header.spice \
	    --real "$(REAL)" --dir $(RUN)/bringup --pu-code 2 --dly-code 64 --vref-mv 296

lane-shift: $(CELLS)
	tclsh benches/lane.tcl --header $(RUN)/header.spice --cells $(RUN)/cells.spice --corner $(CORNER) \
	    --dir $(RUN)/lane_shift --extra-delay-ps 333

order: $(CELLS)
	tclsh benches/order.tcl --header $(RUN)/header.spice --cells $(RUN)/cells.spice --corner $(CORNER) --dir $(RUN)/order

driver: $(CELLS)
	tclsh benches/driver.tcl $(CELLS) $(RUN)/driver

ctle: $(CELLS)
	tclsh benches/ctle.tcl $(CELLS) $(RUN)/ctle

ctle-large: $(CELLS)
	tclsh benches/ctle_large.tcl $(CELLS) $(RUN)/ctle_large $(DQ_LEVELS)

ctle-offset: $(CELLS)
	tclsh benches/ctle_offset_seeds.tcl $(RUN)/header.spice $(RUN)/cells.spice $(RUN)/ctle_offset

vref: $(CELLS)
	tclsh benches/vref.tcl $(CELLS) $(RUN)/vref $(DQ_LEVELS)

vref-standin: $(CELLS)
	tclsh benches/vref_standin.tcl $(CELLS) $(RUN)/vref_standin $(DQ_LEVELS)

vref-offset: $(RUN)/cells.spice
	tclsh benches/header.tcl $(CORNER) mismatch > $(RUN)/header_mismatch.spice
	tclsh benches/vref_offset.tcl $(RUN)/header_mismatch.spice $(RUN)/cells.spice $(RUN)/vref_offset

strobe-rx: $(CELLS)
	tclsh benches/strobe_rx.tcl $(CELLS) $(RUN)/strobe_rx

strobe-rx-trim: $(CELLS)
	tclsh benches/strobe_rx_trim.tcl $(CELLS) $(RUN)/strobe_rx_trim

strobe-rx-mismatch: $(RUN)/cells.spice
	tclsh benches/header.tcl $(CORNER) mismatch > $(RUN)/header_mismatch.spice
	tclsh benches/strobe_rx_mismatch.tcl $(RUN)/header_mismatch.spice $(RUN)/cells.spice $(RUN)/strobe_rx_mismatch

# The strobe's pad wave from one victim pulse run, and the short strobe_rx mismatch run on it
$(RUN)/pad_wave/strobe_pad_wave.dat: $(CELLS)
	python3 -m model.padwave --header $(RUN)/header.spice --cells $(RUN)/cells.spice --dir $(RUN)/pad_wave

strobe-rx-seeds: $(RUN)/cells.spice $(WAVE)
	tclsh benches/header.tcl $(CORNER) mismatch > $(RUN)/header_mismatch.spice
	tclsh benches/strobe_rx_seeds.tcl $(RUN)/header_mismatch.spice $(RUN)/cells.spice $(RUN)/strobe_rx_seeds $(WAVE) --seeds $(SEEDS)

# The strobe path at the strobe_rx seeds nearest -3 and +3 sigma of the duty error, both loops searched.
duty-spread: $(RUN)/cells.spice $(WAVE)
	tclsh benches/header.tcl $(CORNER) mismatch > $(RUN)/header_mismatch.spice
	tclsh benches/strobe_rx_seeds.tcl $(RUN)/header_mismatch.spice $(RUN)/cells.spice $(RUN)/strobe_rx_seeds $(WAVE) \
	    --seeds $(SEEDS) > $(RUN)/strobe_rx_seeds.txt
	tclsh benches/duty_spread.tcl --header $(RUN)/header_mismatch.spice --cells $(RUN)/cells.spice --corner $(CORNER) \
	    --dir $(RUN)/duty_spread --errors $(RUN)/strobe_rx_seeds.txt

# The mismatch of the bbpd flip point and of the tap buffer's true/complement skew, one seed, every
# instance drawn on its own, as the seeded model runs make it.
bbpd-tap: $(RUN)/cells.spice
	tclsh benches/header.tcl $(CORNER) mismatch > $(RUN)/header_mismatch.spice
	tclsh benches/bbpd_tap_seeds.tcl $(RUN)/header_mismatch.spice $(RUN)/cells.spice $(RUN)/bbpd_tap

dly-code: $(CELLS)
	tclsh benches/dly_code.tcl $(CELLS) $(RUN)/dly_code

# The deck is signoff's own; outside it the corner's models and the cells go in after its title line.
gate-dly: $(CELLS)
	mkdir -p $(RUN)/gate_dly
	sed '1a .include $(abspath $(RUN)/header.spice)\n.include $(abspath $(RUN)/cells.spice)' benches/gate_dly.sp > $(RUN)/gate_dly/gate_dly.sp
	cd $(RUN)/gate_dly && ngspice -b gate_dly.sp > gate_dly.log 2>&1 || { cat gate_dly.log; exit 1; }
	! grep -iE "error|failed" $(RUN)/gate_dly/gate_dly.log
	grep -E "^(codes|code0_ps|step_ps|range_ps|min_step_ps|max_step_ps|delay_ps_[0-9]+|clk_ps_[0-9]+) = " $(RUN)/gate_dly/gate_dly.log

burst: $(CELLS)
	tclsh benches/burst.tcl --header $(RUN)/header.spice --cells $(RUN)/cells.spice --dir $(RUN)/burst --corner $(CORNER)

# The strobe path in burst framing: three lone reads from Hi-Z, per-cycle figures on the data cycles.
strobe-burst: $(CELLS)
	tclsh benches/strobe_burst.tcl --header $(RUN)/header.spice --cells $(RUN)/cells.spice --corner $(CORNER) \
	    --dir $(RUN)/strobe_burst_t$(TOGGLING)$(if $(DLY),_c$(DLY)) --duty-code $(DUTY) --toggling $(TOGGLING) $(if $(DLY),--dly-code $(DLY))

bbpd: $(CELLS)
	tclsh benches/bbpd.tcl $(CELLS) $(RUN)/bbpd

lock: $(CELLS)
	tclsh benches/lock.tcl $(CELLS) $(RUN)/lock

spacing: $(CELLS)
	tclsh benches/spacing.tcl $(CELLS) $(RUN)/spacing

sampler: $(CELLS)
	tclsh benches/sampler.tcl $(CELLS) $(RUN)/sampler

backend: $(CELLS)
	cat $(RUN)/cells.spice analog/deser2.spice > $(RUN)/cells_backend.spice
	tclsh benches/backend.tcl $(RUN)/header.spice $(RUN)/cells_backend.spice $(RUN)/backend

offset: $(CELLS)
	tclsh benches/offset.tcl $(CELLS) $(RUN)/offset

# CROSSED CORNERS, OUTSIDE SIGN-OFF
crossings:
	tclsh benches/crossings.tcl --locked $(BUILD)/crossings

# PLOTS FROM A LANE RUN
plots:
	python3 measure/plot_eye.py $(LANE_DIR) doc/lane_eye_tt.png

clean:
	rm -rf $(BUILD)
