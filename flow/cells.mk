# ------------------------------------------------------------------
# cells.mk  sequencer netlist as kit cells for ngspice
# ------------------------------------------------------------------

SEQ_RESULTS := build/flow/results/ihp-sg13g2/urbeam_seq/base
SEQ_CELLS   := build/seq/urbeam_seq_cells.sp
SEQ_PORTS   := clk rst_n en en_bias replica preset hold arm vdd vss

.PHONY: seq-cells

seq-cells: $(SEQ_CELLS)

$(SEQ_RESULTS)/6_final.odb: rtl/urbeam_seq.sv flow/config.mk flow/constraint.sdc
	bash flow/run.sh

$(SEQ_CELLS): $(SEQ_RESULTS)/6_final.odb flow/cells.tcl rtl/urbeam_seq.sv
	@mkdir -p $(@D)
	SEQ_ODB=$< SEQ_RTL=rtl/urbeam_seq.sv SEQ_CELLS=$@ SEQ_PORTS="$(SEQ_PORTS)" \
		openroad -no_init -exit flow/cells.tcl > $(@D)/cells.log 2>&1 || { cat $(@D)/cells.log >&2; exit 1; }
