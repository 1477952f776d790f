PYTHON ?= python3
BUILD  := build

.PHONY: all rtl test signoff check blocks convert clean

all: rtl

# CONTROLLER FOR D_COSIM
rtl: $(BUILD)/rtl/sar_ctrl_cosim.vvp

$(BUILD)/rtl/sar_ctrl_cosim.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s sar_ctrl_cosim -o $@ $^

# TESTS AND SIGN-OFF
test: rtl
	$(PYTHON) -m pytest -q

signoff: rtl
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config -v -j 6 || status=1; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	exit $$status

check: test signoff

# BENCHES WHILE DESIGNING
convert: rtl
	signoff sim signoff/brasar.toml convert --corner tt

BLOCK_BENCHES := comparator_speed dac_settling sampler_tracking vcm_tracking clock_gate

blocks:
	signoff sim signoff/brasar.toml $(BLOCK_BENCHES) --corner tt,ss_cold,ff_hot

clean:
	rm -rf $(BUILD)
