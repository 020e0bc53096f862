# Cutazi build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL_OUT := build/rtl
VVP := $(RTL_OUT)/cal.vvp $(RTL_OUT)/cal_votes1.vvp

.PHONY: all setup rtl gmid sizing test signoff check system clean

all: rtl gmid sizing

setup:
	bash .ci/install

# calibration logic for d_cosim, product setting and the single-vote offset search
rtl: $(VVP)

$(RTL_OUT)/cal.vvp: rtl/cal.sv
	mkdir -p $(RTL_OUT)
	iverilog -g2012 -o $@ $<

$(RTL_OUT)/cal_votes1.vvp: rtl/cal.sv
	mkdir -p $(RTL_OUT)
	iverilog -g2012 -Pcal.VOTES=1 -o $@ $<

# gm/ID, gm/gds, fT and current-density tables of sg13_lv_nmos and sg13_lv_pmos
gmid: build/gmid/nmos_tt_l0.75_vds0.6.txt

build/gmid/nmos_tt_l0.75_vds0.6.txt: benches/gmid.sp sizing/gmid_run.py
	$(PYTHON) sizing/gmid_run.py

# OTA sizes from the pole-splitting, slew, settling and kT/C equations
sizing: gmid
	$(PYTHON) sizing/ota_sizing.py | tee build/gmid/ota_sizing.txt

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

clean:
	rm -rf build
