# ------------------------------------------------------------------
# cells.mk  sequencer netlist as kit cells for ngspice
# ------------------------------------------------------------------

SEQ_RESULTS := build/flow/results/ihp-sg13g2/urbeam_seq/base
SEQ_CELLS   := build/seq/urbeam_seq_cells.sp
SEQ_PORTS   := clk rst_n en en_bias replica preset hold arm

# The flow's 6_final.v leaves out every physical-only cell. The deck reads
# the netlist written after filler placement, which differs from it in
# nothing else, so that any such cell that leaks is counted. Cells with a
# supply alone are written one line a kind with m.
SEQ_NETLIST ?= $(SEQ_RESULTS)/6_1_fill.v

.PHONY: seq-cells

seq-cells: $(SEQ_CELLS)

$(SEQ_RESULTS)/%.v: rtl/urbeam_seq.sv flow/config.mk flow/constraint.sdc
	bash flow/run.sh

$(SEQ_CELLS): $(SEQ_NETLIST) tools/verilog_to_spice.py
	@mkdir -p $(@D)
	$(PYTHON) tools/verilog_to_spice.py $(SEQ_NETLIST) -o $@ --name urbeam_seq_cells \
		--ports "$(SEQ_PORTS)" --supplies "vdd vss" --group-supply-cells
