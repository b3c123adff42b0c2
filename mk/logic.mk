# Logic: RTL, its Icarus tests and the d_cosim build for the loop decks.

LOGIC_RTL := rtl/mdll_pkg.sv rtl/reset_sync.sv rtl/ref_monitor.sv rtl/divider.sv \
             rtl/registers.sv rtl/sequencer.sv \
             rtl/fine_integrator.sv rtl/lock_detector.sv rtl/mdll_logic.sv
IVERILOG  ?= iverilog
VVP       ?= vvp
# the wrapper carries the timescale; the RTL inherits it
LOGIC_IVFLAGS := -g2012 -Wall -Wno-timescale

.PHONY: logic logic-test

logic: build/cosim/mdll_logic_cosim.vvp

build/cosim/mdll_logic_cosim.vvp: benches/cosim/mdll_logic_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(LOGIC_IVFLAGS) -s mdll_logic_cosim -o $@ $< $(LOGIC_RTL)

# one closing line "N passed, M failed"; a bench that can't build or run fails
logic-test:
	@mkdir -p build/cosim
	@if ! $(IVERILOG) $(LOGIC_IVFLAGS) -s mdll_logic_test -o build/cosim/mdll_logic_test.vvp \
	    benches/cosim/mdll_logic_test.sv $(LOGIC_RTL) > build/cosim/mdll_logic_test.log 2>&1; then \
	  cat build/cosim/mdll_logic_test.log; echo "0 passed, 1 failed"; exit 1; fi
	@$(VVP) -n build/cosim/mdll_logic_test.vvp >> build/cosim/mdll_logic_test.log 2>&1; status=$$?; \
	  grep -E '^(ok|FAIL) |^  ' build/cosim/mdll_logic_test.log; \
	  summary=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/cosim/mdll_logic_test.log); \
	  if [ $$status -ne 0 ] || [ -z "$$summary" ]; then echo "0 passed, 1 failed"; exit 1; fi; \
	  echo "$$summary"; case "$$summary" in *", 0 failed") ;; *) exit 1;; esac
