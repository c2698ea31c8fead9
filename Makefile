# gridsense_modulator: the main job and the tests.
#   make sim            the whole modulator at tt with a DC input (FS = fraction of full scale,
#                       default +0.5): ones density over 512 clocks, the input it decodes to, power
#   make test           the project's tests, the whole sign-off run, the pending list;
#                       ends with a line 'N passed, N failed'
#   make bench B=name C=corner   one bench at one corner, while designing
#   make model C=corner the real-number model at one corner (default tt): its block runs, then
#                       sndr_db, idle_tone_dbfs and the integrators' peaks (benches/model.tcl)
#   make integ1-layout  the first integrator's drawn cells into build/layout (layout/integ1.mk)
#   make integ1-extract those cells and the top cell integ1 extracted, parallel devices merged, into
#                       build/extracted_merged: what signoff/gridsense.toml simulates for the drawn
#                       first integrator (every target that runs signoff builds it first)
#   make plots          the datasheet's plots, docs/plots/ota1_loop.png and integ1_settling.png, from
#                       ota1_loop at tt and integ1_step at tt and ss_cold (runs in build/plots; about
#                       10 minutes of one thread); the PNGs are committed with their generator,
#                       scripts/datasheet_plots.tcl (its header: the density and spectrum plots)
CONFIG := signoff/gridsense.toml
FS ?= 0.5
B ?= mod_dc
C ?= tt

.PHONY: sim test bench plots model check-tools clean

include layout/integ1.mk

check-tools:
	@tclsh scripts/check_tools.tcl

sim: check-tools integ1-extract
	@tclsh scripts/sim_run.tcl $(FS)

bench: check-tools integ1-extract
	signoff sim $(CONFIG) $(B) --corner $(C) --samples 0

model: check-tools integ1-extract
	signoff sim $(CONFIG) model --corner $(C) --samples 0

test: check-tools
	@tclsh tests/run.tcl

plots: check-tools integ1-extract
	tclsh scripts/datasheet_plots.tcl

clean:
	rm -rf build

# The decimator (rtl/sinc3.sv), each bench through signoff at its one corner, built under build/:
#   make sinc3        the self-checking bench in Verilator (sinc3_tb)
#   make sinc3-reset  the reset test in Icarus (sinc3_reset)
#   make sinc3-flow   the kit's OpenROAD flow and the routed block's timing (flow), about 2 minutes
.PHONY: sinc3 sinc3-reset sinc3-flow
sinc3: integ1-extract
	signoff sim $(CONFIG) sinc3_tb --corner tt

sinc3-reset: integ1-extract
	signoff sim $(CONFIG) sinc3_reset --corner tt

sinc3-flow: integ1-extract
	signoff sim $(CONFIG) flow --corner tt
