# ORFS configuration of the controller, shared by the synthesis (flow/controller.tcl) and the
# place and route of the flow bench (flow/report.tcl).

set flow_root [file normalize [file join [file dirname [info script]] ..]]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc orfs_environment {} {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
}

proc orfs_results {work} {
    return [file join $work results ihp-sg13g2 weirlane_ctrl base]
}

# configuration files in the work folder
proc orfs_configure {work cores} {
    global flow_root
    file mkdir $work

    # tracks on the cells' grid
    write_file $work/tracks.tcl {make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
}

    write_file $work/fastroute.tcl {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

    # The port delays count from the mean arrival of the built tree, so the SDC is read again
    # once the tree exists and setup and hold are repaired against it.
    write_file $work/post_cts.tcl {set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
repair_timing_helper
detailed_placement
}

    # A clock tree only where the library's fanout limit of 8 needs one. The free-running clock and
    # the fine gates drive eight pins or fewer, and a buffer there toggles on every fine step.
    write_file $work/pre_cts.tcl {set roots {}
foreach net [get_nets *] {
    set clocked 0
    foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
        if {[get_property $pin is_clock]} { incr clocked }
    }
    if {$clocked > 8} { lappend roots [get_full_name $net] }
}
if {![llength $roots]} { error "no clock net with more than 8 sinks" }
puts "clock tree roots: $roots"
lappend ::env(CTS_ARGS) -clk_nets $roots
}

    # Decap cells leak, so the rows are filled with plain fill cells only. The core is kept sparse
    # because the detailed router spent most of the run on congestion at 45%. ABC maps at the typical
    # library, so it is given half the period to leave room for the slow library and the half-cycle paths.
    # The tree builder inserts no delay buffers, because balancing the ungated registers against
    # the gated subtrees made every falling-edge capture flop and clock gate latch late, and no dummy
    # loads. Only the inputs get port buffers, because an output buffer toggles with every code bit
    # that moves, and each output drives its 10 fF port load well within its 0.3 ns.
    # The stage metrics are skipped, because their power report stopped OpenROAD with a segmentation
    # fault in its activity search after timing-driven placement. The flow bench times the routed
    # result itself.
    write_file $work/config.mk "export DESIGN_NAME = weirlane_ctrl
export DESIGN_NICKNAME = weirlane_ctrl
export PLATFORM = ihp-sg13g2
export WORK_HOME = $work
export VERILOG_FILES = $flow_root/rtl/weirlane_ctrl.sv $flow_root/rtl/weirlane_clock_gate.sv
export VERILOG_DEFINES = -D OPENROAD_CLKGATE -D WEIRLANE_KIT_CELLS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = PROP 2
export SDC_FILE = $flow_root/flow/controller.sdc
export ABC_CLOCK_PERIOD_IN_PS = 2000
export CONTROLLER_SDC = $flow_root/flow/controller.sdc
export CORNERS = slow fast
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 8 -delay_buffer_derate 0 -no_insertion_delay -root_buf sg13g2_buf_8 -buf_list {sg13g2_buf_4 sg13g2_buf_8} -dont_use_dummy_load
export PRE_CTS_TCL = $work/pre_cts.tcl
export BUFFER_PORTS_ARGS = -inputs
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $work/post_cts.tcl
export MAKE_TRACKS = $work/tracks.tcl
export FASTROUTE_TCL = $work/fastroute.tcl
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
export OR_SEED = 7
export SKIP_REPORT_METRICS = 1
export NUM_CORES = $cores
"
}

# ORFS make targets in the work folder, logged to flow.log there
proc orfs_make {work targets} {
    set log [file join $work flow.log]
    set status [catch {
        exec make -C $work -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$work/config.mk {*}$targets >>& $log
    } message]
    if {$status} {
        set channel [open $log]
        set lines [lrange [split [read $channel] \n] end-30 end]
        close $channel
        error "ORFS $targets failed: $message\n[join $lines \n]"
    }
}
