# Cutazi build, tests and sign-off

PYTHON ?= python3
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL_OUT := build/rtl
VVP := $(RTL_OUT)/cal.vvp $(RTL_OUT)/cal_short.vvp $(RTL_OUT)/logic_short.spice

.PHONY: all setup rtl model gmid sizing layout test signoff check system flow review calibration offset-drift crossings plots clean

all: rtl model gmid sizing layout

setup:
	bash .ci/install

# calibration logic for d_cosim: the product setting, and for the transistor benches a short
# tracking length with one vote a bit, because a transient has no device noise
rtl: $(VVP)

RTL := rtl/cal_cosim.sv rtl/cal.sv

$(RTL_OUT)/cal.vvp: $(RTL)
	mkdir -p $(RTL_OUT)
	iverilog -g2012 -o $@ $(RTL)

$(RTL_OUT)/cal_short.vvp: $(RTL)
	mkdir -p $(RTL_OUT)
	iverilog -g2012 -Pcal_cosim.VOTES=1 -Pcal_cosim.TRACK=2 -o $@ $(RTL)

# logic wrapper that loads the short variant, for decks that include it
$(RTL_OUT)/logic_short.spice: circuit/logic.spice
	mkdir -p $(RTL_OUT)
	sed -e '1s/.*/* Calibration logic with a short tracking length, written by make rtl from circuit\/logic.spice/' \
	    -e 's|/build/rtl/cal\.vvp|/build/rtl/cal_short.vvp|' $< > $@.tmp
	grep -q /build/rtl/cal_short.vvp $@.tmp
	mv $@.tmp $@

# real-number model and the ramp bench that the model bench replays on it
MODEL_OUT := build/model
model: $(MODEL_OUT)/ramp_tb.vvp

$(MODEL_OUT)/ramp_tb.vvp: model/cutazi.sv model/ramp_tb.sv
	mkdir -p $(MODEL_OUT)
	iverilog -g2012 -o $@ model/cutazi.sv model/ramp_tb.sv

# gm/ID, gm/gds, fT and current-density tables of sg13_lv_nmos and sg13_lv_pmos
gmid: build/gmid/nmos_tt_l0.75_vds0.6.txt

build/gmid/nmos_tt_l0.75_vds0.6.txt: benches/gmid.sp sizing/gmid_run.py
	$(PYTHON) sizing/gmid_run.py

# OTA sizes from the pole-splitting, slew, settling and kT/C equations
sizing: gmid
	$(PYTHON) sizing/ota_sizing.py | tee build/gmid/ota_sizing.txt

# drawn core: the kit's PCells, then the project's own rule check
# The layout runs in the same Python as everything else, whatever PYTHON_EXE says, because signoff
# sets PYTHON_EXE to its own interpreter when it rebuilds the layout of a fault.
LAYOUT_PYTHON ?= $(PYTHON)
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/rules.py circuit/core.spice circuit/ota.spice circuit/caps.spice circuit/range.spice circuit/tgate.spice
	$(LAYOUT_PYTHON) layout/core.py $@.tmp
	$(LAYOUT_PYTHON) layout/rules.py $@.tmp
	mv $@.tmp $@

doc/core_layout.png: build/gds/core.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $@

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

check: test signoff

# main job: the whole circuit at typical, printing every amplify phase
system: all
	signoff sim signoff/cutazi.toml system --corner tt

# calibration logic through the stock OpenROAD flow into build/flow, with slack at both corners
flow:
	$(PYTHON) flow/run.py

# design-review runs that no row holds; doc/review_runs.rst records their results
REVIEW := signoff sim benches/review.toml
review: all
	mkdir -p build/review
	$(REVIEW) trim_step --corner tt --at temp=0,27,105 | tee build/review/trim_step.txt
	$(REVIEW) midscale --corner tt --at vdd=1.08,1.2,1.32 | tee build/review/midscale.txt
	$(REVIEW) latch --corner ss_cold | tee build/review/latch.txt
	$(REVIEW) clkgen_timing --corner tt,ss_cold,ff_cold | tee build/review/clkgen_timing.txt
	$(REVIEW) range_edge --corner ss_cold,ff_cold | tee build/review/range_edge.txt
	$(REVIEW) ota_supply --corner tt,ss_hot,ss_cold,ff_cold -j 2 | tee build/review/ota_supply.txt
	$(REVIEW) ota_swing --corner tt,ss_hot,ss_cold,ff_cold -j 2 | tee build/review/ota_swing.txt

# calibration with the product tracking length, one transient on transistors at tt, outside CI
calibration: all
	mkdir -p build/review
	signoff sim benches/calibration.toml calibration --corner tt -j 1 | tee build/review/calibration.txt

# trimmed offset over supply and temperature with the code found at 27 C and 1.2 V, at the
# tt, ff, ss, sf and fs processes; about 3 minutes a process on two cores
offset-drift: all
	mkdir -p build/review
	$(REVIEW) offset_drift --corner tt,ff_cold,ss_cold,sf_hot,fs_hot -j 1 | tee build/review/offset_drift.txt

clean:
	rm -rf build

# datasheet curves in doc/plots from the run folders of signoff run and make offset-drift, outside
# CI; needs matplotlib (pip install matplotlib). PLOT_RUNS are searched in order for each run, and
# PLOTS picks some of the curves.
PLOT_RUNS ?= build/signoff/cutazi build/signoff/cutazi_crossings build/signoff/review.sim.offset_drift
PLOTS ?= settling,loop_az,loop_amplify,noise,drift,trim_transfer,ripple
plots:
	$(PYTHON) -m measure.plots --out doc/plots --only $(PLOTS) $(PLOT_RUNS)

# each block's shortest bench at the crossings that the specification's ranges allow, and the loop
# bench on the extracted core at the crossings of signoff/cutazi_crossings.toml, outside CI;
# doc/crossings.rst is generated from the results
CROSSINGS := slow_cold,fast_hot_low,tt_wcs,tt_bcs,sf_low,sf_high,fs_low,fs_high
CROSSING_BENCHES := tgate_ron inswitch_ron range_ron rangectl_timing caps_values ota_op ota_az \
	bias_startup clkgen_timing latch_resolve dac_step loop dac_loop
crossings: rtl layout
	mkdir -p build/crossings
	: > build/crossings/results.txt
	for bench in $(CROSSING_BENCHES); do \
	  start=$$(date +%s); \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2 > build/crossings/$$bench.txt 2>&1 || true; \
	  echo "== $$bench seconds=$$(( $$(date +%s) - start ))" >> build/crossings/results.txt; \
	  cat build/crossings/$$bench.txt >> build/crossings/results.txt; \
	done
	start=$$(date +%s); \
	signoff sim benches/crossings.toml gain --corner fast_hot_low > build/crossings/gain.txt 2>&1 || true; \
	echo "== gain seconds=$$(( $$(date +%s) - start ))" >> build/crossings/results.txt; \
	cat build/crossings/gain.txt >> build/crossings/results.txt
	start=$$(date +%s); \
	signoff sim signoff/cutazi_crossings.toml loop -j 2 > build/crossings/loop_extracted.txt 2>&1 || true; \
	echo "== loop_extracted seconds=$$(( $$(date +%s) - start ))" >> build/crossings/results.txt; \
	sed 's/^loop /loop_extracted /' build/crossings/loop_extracted.txt >> build/crossings/results.txt
	$(PYTHON) -m measure.crossings build/crossings/results.txt doc/crossings.rst
