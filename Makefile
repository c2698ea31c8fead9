# gridsense_modulator: the main job and the tests.
#   make sim            the whole modulator at tt with a DC input (FS = fraction of full scale,
#                       default +0.5): ones density over 512 clocks, the input it decodes to, power
#   make test           the project's tests, the whole sign-off run, the pending list;
#                       ends with a line 'N passed, N failed'
#   make bench B=name C=corner   one bench at one corner, while designing
#   make model C=corner the real-number model at one corner (default tt): its block runs, then
#                       sndr_db, idle_tone_dbfs and the integrators' peaks (benches/model.tcl)
#   make integ1-layout  the first integrator's drawn cells into build/layout (layout/integ1.mk)
CONFIG := signoff/gridsense.toml
FS ?= 0.5
B ?= mod_dc
C ?= tt

.PHONY: sim test bench model check-tools clean

include layout/integ1.mk

check-tools:
	@tclsh scripts/check_tools.tcl

sim: check-tools
	@mkdir -p build
	signoff sim $(CONFIG) mod_dc --corner tt --samples 0 --at fs_in=$(FS) | tee build/sim.log
	@tclsh scripts/sim_summary.tcl build/sim.log $(FS)

bench: check-tools
	signoff sim $(CONFIG) $(B) --corner $(C) --samples 0

model: check-tools
	signoff sim $(CONFIG) model --corner $(C) --samples 0

test: check-tools
	@tclsh tests/run.tcl

clean:
	rm -rf build
