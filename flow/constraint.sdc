# medsup_ctrl timing constraints (Liberty units: ns, pF)
current_design medsup_ctrl

# The oscillator runs at about 8 kHz, and its own specification row allows up to
# 32 kHz. We time the controller at 32 kHz, which covers every corner's clock.
set period 31250.0
create_clock -name clk -period $period [get_ports clk]

# Gated clocks. Synthesis maps each OR of clock and not enable to a nand2b, with clock
# on A_N, behind the one clock buffer. A combinational generated clock on each gate's
# output keeps OpenSTA from tracing the clock's latency through the enable's
# registers. The clock tree builder crashes on a generated clock at an inner pin, and
# with two corners loaded their latency mixes the corners, so they are created only
# for sign-off timing, one corner at a time. In the flow the clock simply propagates
# through the gates.
#
# OpenSTA puts no gating check on a gate that sources a generated clock. Each enable
# changes within a nanosecond after clock rises, while the gate holds its output high
# for half a period.
proc medsup_gate_output { net } {
  return [get_pins -of_objects [get_nets $net] -filter "direction == output"]
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  foreach gated {decision_clk code_clk} {
    set gate [get_full_name [get_cells -of_objects [medsup_gate_output $gated]]]
    create_generated_clock -name $gated -combinational -source [get_pins $gate/A_N] \
      [medsup_gate_output $gated]
  }

  # the comparator clock, forwarded to the core, rises as clk falls
  create_generated_clock -name cmp_clk -invert -divide_by 1 -master_clock decision_clk \
    -source [medsup_gate_output decision_clk] [get_ports cmp_clk]

  set_propagated_clock [all_clocks]
}

# Drive and load. The edges of clk and por_n are slower than Liberty's last index
# (2.5 ns). Only the clock buffer sees clk, and it is common to every register.
set_input_transition 2.5 [get_ports {clk por_n}]
set_input_transition 1.0 [get_ports above]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# The comparator decides while cmp_clk is high, from the fall of clk, and its result
# is read at the next rise. It gets the first half of that half cycle.
set_input_delay -clock clk -clock_fall -max [expr {$period / 4}] [get_ports above]
set_input_delay -clock clk -clock_fall -min 0 [get_ports above]

# Plates, header and trim must settle in the core before the comparator is clocked.
# The logic gets half of the half cycle, the core's settling the rest.
set plate_outputs [get_ports {rst_n bod hdr_n mrst top_a top_b bot hys trim[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$period / 4}] $plate_outputs
set_output_delay -clock clk -clock_fall -min 0 $plate_outputs

# por_n comes from the power-on reset and is asynchronous to clk, so its release keeps
# a bound on the path to the reset pins but has no hold check.
set_max_delay -ignore_clock_latency -from [get_ports por_n] 100.0
set_false_path -hold -from [get_ports por_n]
