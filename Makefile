PYTHON ?= python3
BUILD  := build

.PHONY: all rtl test signoff clean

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
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
