XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ota comparator sc_network bias clockgen
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))

.PHONY: all setup cells rtl model transfer plots test conversion conversion-zero conversion-negative tolerance crossings offset-mismatch layout extracted clean

all: cells rtl model layout extracted

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; cat $@.log; exit 1; }

# tools the build and the tests call; the EDA tools and the kit come with the machine
setup:
	@tclsh scripts/setup.tcl

conversion: setup all
	signoff sim signoff/modulator.toml conversion --corner tt

# the DC transfer at two more points, outside CI
conversion-zero: setup all
	INPUT_V=0 signoff sim signoff/modulator.toml conversion --corner tt

conversion-negative: setup all
	INPUT_V=-0.25 signoff sim signoff/modulator.toml conversion --corner tt

# the model's DC transfer with calibrated pins and with the pins at one, outside CI
transfer: setup all
	TRANSFER=$(CURDIR)/build/model/transfer_tt.dat signoff sim signoff/modulator.toml model --corner tt

# the datasheet's plots from a model bench run at tt and a conversion run folder, outside CI:
# make plots CONVERSION_RUN=build/signoff/modulator/spec/conversion/tt
plots: setup all
	@test -n "$(CONVERSION_RUN)" || { echo "give CONVERSION_RUN, a conversion bench's run folder"; exit 1; }
	@mkdir -p build/plots
	TRANSFER=$(CURDIR)/build/plots/transfer_tt.dat SPECTRA=$(CURDIR)/build/plots \
	  signoff sim signoff/modulator.toml model --corner tt --out build/signoff/plots
	tclsh scripts/plots.tcl transfer build/plots/transfer_tt.dat doc/transfer.png
	tclsh scripts/plots.tcl spectrum build/plots doc/spectrum.png
	tclsh scripts/plots.tcl ota build/signoff/plots/spec/model/tt/ota doc/ota.png
	tclsh scripts/plots.tcl wake $(CONVERSION_RUN) doc/wake.png

# each block's shortest bench at the crossing corners, outside CI
crossings: setup all
	tclsh scripts/crossings.tcl

# the first stage's offset and gain at the input under mismatch, 30 samples at tt, outside CI
offset-mismatch: setup all
	signoff sim signoff/modulator.toml capacitor --corner tt --samples 30

# the sign-off deck options against reltol 1e-4 at ss_cold, outside CI
tolerance: setup all
	signoff sim signoff/modulator.toml conversion --corner ss_cold
	DECK_OPTIONS="method=gear reltol=1e-4 klu" signoff sim signoff/modulator.toml conversion --corner ss_cold

test: setup all
	@tclsh scripts/test.tcl

RTL := digital_path sequencer scale digital_integrator sinc2 cosim_top

rtl: build/rtl/digital_path.vvp

build/rtl/digital_path.vvp: $(patsubst %,rtl/%.sv,$(RTL))
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cosim_top -o $@ $^

# the real-number model around the digital path, in Verilator
MODEL := analog_stage modulator_model model_run
MODEL_SOURCES := $(patsubst %,rtl/%.sv,digital_path sequencer scale digital_integrator sinc2) \
  $(patsubst %,model/%.sv,$(MODEL))

model: build/model/model_run

build/model/model_run: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary -j 2 -O3 --timing -Wno-DECLFILENAME --top-module model_run \
	  -Mdir build/model/obj -o ../model_run $(MODEL_SOURCES) >build/model/verilator.log 2>&1 || \
	  { tail -20 build/model/verilator.log; exit 1; }

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst %,build/layout/%.gds,ota sc_network comparator bias)

layout: $(LAYOUTS)

# magic exits 0 after a script error, so its log and every output are checked
$(LAYOUTS) &: layout/stage.tcl layout/pcell.py
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/magic.log 2>&1
	@! grep -a 'Error parsing' build/layout/magic.log && ls $(LAYOUTS) >/dev/null || \
	  { tail -20 build/layout/magic.log; rm -f $(LAYOUTS); exit 1; }

# the drawn cells extracted for simulation, with parallel fingers merged (layout/extract.tcl)
EXTRACTED := $(patsubst %,build/extracted/%.spice,ota sc_network comparator)

extracted: $(EXTRACTED)

$(EXTRACTED) &: layout/extract.tcl layout/netlist.tcl $(LAYOUTS) $(patsubst %,build/cells/%.spice,ota sc_network comparator)
	@mkdir -p build/extracted
	@rm -f $(EXTRACTED)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/extracted/magic.log 2>&1
	@! grep -a 'Error' build/extracted/magic.log && ls $(EXTRACTED) >/dev/null || \
	  { tail -20 build/extracted/magic.log; rm -f $(EXTRACTED); exit 1; }

clean:
	rm -rf build
