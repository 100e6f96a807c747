# ramres_ctrl timing

# Times are in ns from the rising edge of the stage clock (50 MS/s). The
# phase generator's edges and the comparators' decision time move with the
# corner, so the Liberty corner being timed takes the figures of the stage
# corner at the same supply: slow (1.08 V) those of ss_cold, typical those of
# tt, fast (1.32 V) those of ff_hot. RAMRES_TIMING_CORNER names it.
set clk_period 20.0
if {![info exists ::env(RAMRES_TIMING_CORNER)]} {
  error "ramres_ctrl.sdc: RAMRES_TIMING_CORNER is not set (slow, typical or fast)"
}
set timing_corner $::env(RAMRES_TIMING_CORNER)

# clk_cmp rise and fall, phi2d after clk_cmp falls, decision at 20 mV overdrive
array set phases {
  slow    {10.80 11.92 0.64 0.72}
  typical {10.52 11.54 0.41 0.46}
  fast    {10.37 11.35 0.30 0.36}
}
if {![info exists phases($timing_corner)]} {
  error "ramres_ctrl.sdc: unknown RAMRES_TIMING_CORNER '$timing_corner'"
}
lassign $phases($timing_corner) clk_cmp_rise clk_cmp_fall phi2d_gap decision

# clocks
create_clock -name clk_cmp -period $clk_period -waveform [list $clk_cmp_rise $clk_cmp_fall] [get_ports clk_cmp]
create_clock -name clk -period $clk_period

# The selects must follow phi2d within 0.30 ns, about twice what the
# transistor-level ctrl bench gives at ss_cold (140 ps). That keeps the
# sub-DAC's switching within the first 0.5 ns of the amplify window (7.54 ns
# at ss_cold). A virtual clock marks the deadline.
set select_budget 0.30
set select_due [expr {$clk_cmp_fall + $phi2d_gap + $select_budget}]
create_clock -name select_deadline -period $clk_period \
  -waveform [list $select_due [expr {$select_due + $clk_period / 2}]]

# drivers
# clk_cmp and phi2d come from the phase generator's 3/6 um and 6/12 um final
# inverters, hi and lo from the sub-ADC's NOR latches.
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports clk_cmp]
set_driving_cell -lib_cell sg13g2_inv_8 -pin Y [get_ports phi2d]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports {hi lo}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]

# loads
# Each select drives the input of an sg13g2_buf_8 (9.2 fF in the fast Liberty,
# the largest) and a short wire. d drives the backend's register and its wire,
# as in the ctrl bench.
set_load 0.010 [get_ports {sel_p sel_m sel_n}]
set_load 0.010 [get_ports {d[0] d[1]}]

# comparator decisions
# hi and lo come from set-reset latches that resolve after clk_cmp rises and
# hold until its next rise. The budget is the decision at 20 mV overdrive
# rather than at 2 mV (0.92 ns at ss_cold, which leaves the flip-flop less than
# its setup time). A later decision comes only from an input within 20 mV of a
# threshold, where either code lies well within the stage's redundancy of
# Vref/4, and a flip-flop that captures it mid-way still gives a valid or the
# middle code.
set_input_delay -clock clk_cmp -max $decision [get_ports {hi lo}]
set_input_delay -clock clk_cmp -min 0.0 [get_ports {hi lo}]

# phi2d and the selects
set_input_delay -clock clk_cmp -clock_fall $phi2d_gap [get_ports phi2d]
set_output_delay -clock select_deadline 0.0 [get_ports {sel_p sel_m sel_n}]

# The register may change only while phi2d holds the selects low, so the
# decoded bits must settle at each gate that phi2d opens before phi2d reaches
# it. Every such gate has an input whose fan-in is phi2d alone beside inputs
# that the register alone feeds. Finding none ahead of a select is an error.
proc fanin_sources {pin} {
  set sources {}
  foreach source [get_fanin -to $pin -flat -startpoints_only] {
    lappend sources [get_full_name $source]
  }
  return $sources
}

proc check_select_gates {} {
  set ports {}
  foreach port [get_ports *] {
    lappend ports [get_full_name $port]
  }
  foreach select {sel_p sel_m sel_n} {
    set checks 0
    foreach cell [get_fanin -to [get_ports $select] -flat -only_cells] {
      set gate_pins {}
      set decode_pins {}
      foreach pin [get_pins -of_objects $cell -filter "direction==input"] {
        set sources [fanin_sources $pin]
        set from_ports 0
        foreach source $sources {
          if {$source in $ports} {
            incr from_ports
          }
        }
        if {$sources eq {phi2d}} {
          lappend gate_pins $pin
        } elseif {[llength $sources] && !$from_ports} {
          lappend decode_pins $pin
        }
      }
      foreach gate_pin $gate_pins {
        foreach decode_pin $decode_pins {
          set_data_check -from $gate_pin -to $decode_pin -setup 0.0
          incr checks
        }
      }
    }
    if {!$checks} {
      error "ramres_ctrl.sdc: no gate of phi2d found ahead of $select"
    }
  }
}
check_select_gates

# backend
# The backend registers d on the stage clock's next rising edge, 8.08 ns after
# clk_cmp falls at ss_cold. 1.0 ns of that is left to its wire and setup.
set_output_delay -clock clk -max 1.0 [get_ports {d[0] d[1]}]
set_output_delay -clock clk -min 0.0 [get_ports {d[0] d[1]}]

# reset
# rst_n is taken to be released on the stage clock's rising edge, as the
# backend's registers are, far from clk_cmp's falling edge. 2.0 ns covers its
# driver and wire.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
