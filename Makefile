IVERILOG ?= iverilog
PYTHON ?= python3

CTRL_SOURCES = rtl/sulag_ctrl_cosim.sv rtl/sulag_ctrl.sv

.PHONY: all test clean gmid wake signoff layout crossings sweeps flow routed-tb cosim-routed

all: build/sulag_ctrl.vvp gmid layout

build/sulag_ctrl.vvp: $(CTRL_SOURCES) | build
	$(IVERILOG) -g2012 -Wall -s sulag_ctrl_cosim -o $@ $(CTRL_SOURCES)

build:
	mkdir -p $@

GMID_CORNERS = tt ss ff
GMID_TABLES = $(foreach corner,$(GMID_CORNERS),build/gmid/nfet_$(corner).csv build/gmid/pfet_$(corner).csv)

gmid: $(GMID_TABLES)

build/gmid/nfet_%.csv build/gmid/pfet_%.csv: scripts/gmid.py benches/measure.py
	$(PYTHON) scripts/gmid.py --corner $* --out build/gmid

# Stage 1 drawn from its netlist, with the picture in doc/
layout:
	$(PYTHON) layout/sulag_stage1.py

test: all
	$(PYTHON) -m pytest -q tests

# The wake-up at tt with its figures, and a plot of the output and gain code
wake: all
	signoff sim signoff/sulag.toml wake --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff/sulag.sim.wake/spec/wake/tt*/wake.dat build/wake_tt.png

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# The whole sets that CI trims to its worst corners and seeds, outside CI:
# ready and overload over eight seeds, attack and common over three at every
# corner, edge and step at every corner
SWEEP = signoff sim signoff/sulag.toml
SWEEP_JOBS = -j "$$($(PYTHON) scripts/cores.py)"

sweeps: all
	rm -rf build/sweeps build/sweeps.log
	$(SWEEP) ready --corner tt --at vdd=1.8 --samples 8 $(SWEEP_JOBS) --out build/sweeps/ready_tt >> build/sweeps.log 2>&1
	$(SWEEP) ready --corner ss --at vdd=1.62,1.98 --samples 8 $(SWEEP_JOBS) --out build/sweeps/ready_ss >> build/sweeps.log 2>&1
	$(SWEEP) overload --corner tt --at vdd=1.8 --samples 8 $(SWEEP_JOBS) --out build/sweeps/overload_tt >> build/sweeps.log 2>&1
	$(SWEEP) overload --corner ss --at vdd=1.62,1.98 --samples 8 $(SWEEP_JOBS) --out build/sweeps/overload_ss >> build/sweeps.log 2>&1
	$(SWEEP) overload --corner ff --at vdd=1.98 --samples 8 $(SWEEP_JOBS) --out build/sweeps/overload_ff >> build/sweeps.log 2>&1
	$(SWEEP) attack --corner tt,ss,ff --samples 3 $(SWEEP_JOBS) --out build/sweeps/attack >> build/sweeps.log 2>&1
	$(SWEEP) common --corner tt,ss,ff --samples 3 $(SWEEP_JOBS) --out build/sweeps/common >> build/sweeps.log 2>&1
	$(SWEEP) edge --corner tt,ss,ff $(SWEEP_JOBS) --out build/sweeps/edge >> build/sweeps.log 2>&1
	$(SWEEP) step --corner tt,ss,ff $(SWEEP_JOBS) --out build/sweeps/step >> build/sweeps.log 2>&1
	grep -E "^row " build/sweeps.log

# The controller through the stock OpenROAD flow, and its routed netlist at
# zero delay in the controller bench and in the wake-up co-simulation
HD_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ROUTED = build/flow/flow/results/sky130hd/sulag_ctrl/base/6_final.v
ROUTED_SOURCES = $(ROUTED) $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v

flow:
	mkdir -p build/flow
	SIGNOFF_DIR=build/flow $(PYTHON) benches/flow.py

$(ROUTED):
	$(MAKE) flow

routed-tb: $(ROUTED)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ctrl_tb -o build/ctrl_tb_routed.vvp benches/ctrl_tb.sv $(ROUTED_SOURCES)
	vvp -n build/ctrl_tb_routed.vvp > build/ctrl_tb_routed.log
	tail -3 build/ctrl_tb_routed.log
	grep -qx "failures = 0" build/ctrl_tb_routed.log
	grep -qx "unknown_outputs = 0" build/ctrl_tb_routed.log

# The co-simulation image is swapped for the routed one for one wake run, then rebuilt from RTL.
cosim-routed: all $(ROUTED)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sulag_ctrl_cosim -o build/sulag_ctrl.vvp rtl/sulag_ctrl_cosim.sv $(ROUTED_SOURCES)
	signoff sim signoff/sulag.toml wake --corner tt; status=$$?; \
	$(IVERILOG) -g2012 -Wall -s sulag_ctrl_cosim -o build/sulag_ctrl.vvp $(CTRL_SOURCES); exit $$status

signoff: all
	signoff run signoff/sulag.toml

clean:
	rm -rf build
