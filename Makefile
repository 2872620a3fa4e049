# gatecal-bandgap build and test

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL      := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

BENCH  ?= startup
CORNER ?= tt

.PHONY: all netlists logic benches layout ratio flow test pytest signoff sim model model-records demo crossings mc100 drift-sensitivity datasheet clean

all: netlists logic benches layout

netlists: $(NETLISTS)

# xschem wants its own folder in HOME, and memory undo when several run together
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# the drawn core leaves; Magic reads the script from the project's root
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,bg_qarray bg_rarray amp_pair))

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@for f in $(LAYOUTS); do test -f $$f || { tail -20 build/layout/magic.log; echo "$$f: not written"; exit 1; }; done

# the SAR for d_cosim in ngspice
logic: build/sim/cal_sar.vvp

build/sim/cal_sar.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s cal_sar_cosim -o $@ $(RTL)

# the SAR's self-checking bench and reset test in Icarus, as signoff's logic bench runs them
.PHONY: logic-bench

logic-bench:
	$(PYTHON) benches/logic.py

# the caloffset bench's copy of the analog top level, with an offset source at the amplifier's + input
benches: build/benches/bandgap_analog_vos.spice build/benches/cal_dac_break.spice build/benches/bandgap_analog_viloop.spice

build/benches/bandgap_analog_vos.spice: spice/bandgap_analog.spice
	@mkdir -p $(@D)
	sed -e 's/^xamp vdd vss inp_amp /xamp vdd vss inp_vos /' \
	    -e 's/^\.ends bandgap_analog/vos inp_vos inp_amp {vos}\n&/' $< > $@
	@grep -q '^xamp vdd vss inp_vos ' $@ && grep -q '^vos inp_vos inp_amp' $@ || { echo "$@: offset not placed"; rm -f $@; exit 1; }

# the viloop bench's copies: the DAC with the gate of XMO1 (the OTA's feedback input) off node x on its own port
# xg, and the analog top level around it with x and xg out on two more ports for the break
build/benches/cal_dac_break.spice: build/xschem/cal_dac.spice
	@mkdir -p $(@D)
	sed -e 's/^\.subckt cal_dac \(.*\)$$/.subckt cal_dac_break \1 x xg/' \
	    -e 's/^XMO1 o1 x otail /XMO1 o1 xg otail /' $< > $@
	@grep -q '^\.subckt cal_dac_break .* x xg$$' $@ && grep -q '^XMO1 o1 xg otail ' $@ && ! grep -q '^XMO1 o1 x ' $@ \
	  || { echo "$@: break not placed"; rm -f $@; exit 1; }

build/benches/bandgap_analog_viloop.spice: spice/bandgap_analog.spice
	@mkdir -p $(@D)
	sed -e 's/^\.subckt bandgap_analog /.subckt bandgap_analog_viloop /' \
	    -e 's/^+ trim0 trim1 trim2 trim3 trim4$$/& dac_x dac_xg/' \
	    -e 's/^\(xdac .*\) cal_dac$$/\1 dac_x dac_xg cal_dac_break/' \
	    -e 's/^\.ends bandgap_analog$$/.ends bandgap_analog_viloop/' $< > $@
	@grep -q '^\.subckt bandgap_analog_viloop ' $@ && grep -q '^+ trim0 trim1 trim2 trim3 trim4 dac_x dac_xg$$' $@ \
	  && grep -q '^xdac .* dac_x dac_xg cal_dac_break$$' $@ && grep -q '^\.ends bandgap_analog_viloop$$' $@ \
	  || { echo "$@: break ports not placed"; rm -f $@; exit 1; }

# A from the simulated pnp VBE slope at 42.5 C, and R2/R1 from the calculator
ratio: build/char/ratio.txt

build/char/ratio.txt: benches/char/pnp_vbe.sp src/bgratio/ratio.py
	@mkdir -p $(@D)
	sed 's#@PDK_ROOT@#$(PDK_ROOT)#' $< > build/char/pnp_vbe.run.sp
	cd build/char && ngspice -b pnp_vbe.run.sp > pnp_vbe.log 2>&1 || { tail -20 pnp_vbe.log; exit 1; }
	PYTHONPATH=src $(PYTHON) -m bgratio slope build/char/pnp_vbe.txt --at 42.5 --n 8 > $@
	cat $@

# the stock OpenROAD flow on cal_sar; everything it writes goes to build/flow
flow:
	$(PYTHON) flow/run_flow.py

test: all ratio pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/bandgap.toml
	signoff run signoff/core_layout.toml

sim: all
	signoff sim signoff/bandgap.toml $(BENCH) --corner $(CORNER)

# the real-number model fitted from block runs and compared with the closed loop, at one corner
model: all
	signoff sim signoff/bandgap.toml model --corner $(CORNER) --out build/model

# outside CI: calibration records on the model, with its parameters fitted at tt
model-records: all
	signoff sim signoff/bandgap.toml model --corner tt --out build/model_records/fit
	$(PYTHON) scripts/model_records.py build/model_records/fit/spec/model/tt/model_code16 build/model_records/run \
		--png doc/model_calibration.png

# power-up at typical, plotted
demo: all
	signoff sim signoff/bandgap.toml startup --corner tt --out build/demo
	$(PYTHON) scripts/plot_powerup.py build/demo/spec/startup/tt/powerup.txt build/demo/powerup.png
	@echo "wrote build/demo/powerup.png"

# outside CI: the crossings of the ranges that no locked corner runs, and a larger mismatch set on seeds CI
# doesn't use; the results are recorded in doc/design_notes.rst and the README
CROSSINGS := ss_cold_1v98,ff_hot_1v62,ff_typrc_cold,tt_highrc_cold,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_hot,ff_highrc_cold_1v62
comma := ,
space := $(subst ,, )
SKEWS     := $(foreach p,sf fs,$(foreach rc,highrc lowrc,$(p)_$(rc)_cold_1v62 $(p)_$(rc)_hot_1v62 $(p)_$(rc)_hot_1v98))

crossings: all
	-signoff sim crossings/crossings.toml startup loop line trimstep caloffset rsthold viloop --corner $(CROSSINGS) --out build/crossings
	-signoff sim crossings/crossings.toml startup loop line trimstep caloffset rsthold viloop --corner $(subst $(space),$(comma),$(strip $(SKEWS))) --out build/skews
	-signoff sim crossings/crossings.toml ramp --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --at ramp=1u,1m --out build/ramps

mc100: all
	-signoff sim signoff/bandgap.toml mc --corner tt --samples 100 --seed 1001 --out build/mc100/tt
	-signoff sim signoff/bandgap.toml mc --corner ss_cold --samples 20 --seed 2001 --out build/mc100/ss_cold
	-signoff sim signoff/bandgap.toml mc --corner ff_cold --samples 20 --seed 3001 --out build/mc100/ff_cold

# outside CI: the drift of calibrated parts by device group at tt, three ngspice runs at a time (DRIFT_JOBS)
drift-sensitivity: all
	signoff sim crossings/crossings.toml drift --corner tt --out build/drift

# the datasheet's plots and table of characteristics from a finished `make signoff` (RUN names it in the table)
RUN_DIR ?= build/signoff/bandgap/spec
RUN     ?= signoff run signoff/bandgap.toml

datasheet:
	$(PYTHON) scripts/datasheet_plots.py $(RUN_DIR) doc
	$(PYTHON) scripts/datasheet_table.py $(RUN_DIR)/values.csv doc/characteristics.rst --run "$(RUN)"

clean:
	rm -rf build
