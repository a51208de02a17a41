# ------------------------------------------------------------------------------
# config.mk                      Stock flow settings of lofsartwin_logic
# ------------------------------------------------------------------------------

export DESIGN_NAME     = lofsartwin_logic
export DESIGN_NICKNAME = lofsartwin_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(addprefix $(CURDIR)/rtl/,clock_gate.sv sar_channel.sv sequencer.sv lofsartwin_logic.sv)
export SDC_FILE           = $(CURDIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty corners
LIBERTY_DIR             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The MSB of each code resets to one on the falling edge. With the kit's
# rising-edge set registers available, synthesis builds it from one of them
# behind a clock inverter, 0.3 ns later than the other controls. Without them
# it takes dfbbn_1, a falling-edge register like the dfrtn_1 of the other
# controls, and the clock tree reaches both through buffers alone. These
# cells add to the platform's own list.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_*

# Floorplan and repair
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# The tree builder balances its leaves with dummy loads on the clock, which
# switch every cycle and whose number and size follow the placement. They are
# left out, so that the clock power does not move with every flow change.
# CTS_ARGS replaces the flow's own arguments, so those are repeated here.
# The tree is built of clkbuf_2 to save power, because only about thirty
# registers run on the free-running clock. It is one tree on clk alone, with
# the clock gates as plain sinks that drive their registers directly.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -no_insertion_delay -clk_nets clk \
                  -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2

# The resizer sizes each port buffer on its own, which left the two track
# outputs behind different cells. The registers drive the ports directly
# instead, so both track edges leave the same register cell.
export DONT_BUFFER_PORTS = 1
