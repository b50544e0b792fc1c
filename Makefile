# didring build, tests and sign-off

COSIM := build/cosim/didring_ctrl.so
RTL := rtl/didring_ctrl.sv rtl/didring_ctrl_cosim.sv

.PHONY: all setup cosim unit decode test signoff pending convert mismatch layout layout_png clean

all: test

setup:
	sh scripts/setup

# Build the control logic for ngspice's d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module didring_ctrl_cosim \
	  $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { tail -40 vlnggen.log; exit 1; }
	# vlnggen names its library after the first .v source; these are .sv, so it is left as ".so"
	test -f build/cosim/.so
	mv build/cosim/.so $@
	@echo "cosim: built $@"

# Run the measurement unit tests
unit:
	python3 -m pytest -q tests

# Run the decode test on the control logic
decode:
	mkdir -p build/tests
	iverilog -g2012 -o build/tests/didring_ctrl_tb.vvp rtl/didring_ctrl.sv tests/didring_ctrl_tb.sv
	vvp -n build/tests/didring_ctrl_tb.vvp | tee build/tests/decode.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/tests/decode.log

# Draw gro_core
layout:
	mkdir -p build/gds
	$${PYTHON_EXE:-python3} layout/gro_core.py build/gds/gro_core.gds

# Picture of gro_core for the documents
layout_png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/gds/gro_core.gds doc/gro_core_layout.png 640

# Sign off every configuration, then print what is still open
# gro_core's short sign-off runs beside didring's long one, which streams its progress, and its
# log is printed once both are done.
signoff: cosim layout
	@mkdir -p build/logs; status=0; \
	echo "signoff: signoff/gro_core.toml, in the background"; \
	( signoff run signoff/gro_core.toml > build/logs/signoff_gro_core.log 2>&1; \
	  echo $$? > build/logs/signoff_gro_core.status ) & \
	echo "signoff: signoff/didring.toml"; \
	signoff run signoff/didring.toml || status=1; \
	wait; \
	echo "signoff: signoff/gro_core.toml"; \
	cat build/logs/signoff_gro_core.log; \
	[ "$$(cat build/logs/signoff_gro_core.status)" = 0 ] || status=1; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: setup unit decode signoff pending

# Convert known intervals across the range at tt, ss and ff, recorded in doc/convert.rst
convert: setup cosim layout
	sh scripts/convert_record

# Long mismatch sweep at tt, ss and ff, recorded in doc/mismatch.rst
mismatch: setup layout
	sh scripts/mismatch

clean:
	rm -rf build
