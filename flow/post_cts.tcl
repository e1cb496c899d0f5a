# tree names
# The tree builder names its buffers and nets after the root net, so each receive clock's tree carries bare
# brackets (clkbuf_0_rx_word_clk_i[0]). write_spef escapes them and read_spef then finds neither the instance nor
# the net, which leaves those trees without parasitics, so the brackets are escaped here as synthesis escapes its
# own. Port nets keep their bus names.
proc escape_brackets {objects} {
  foreach object $objects {
    set name [$object getName]
    if {[string first "\[" $name] >= 0 && [string first "\\" $name] < 0} {
      $object rename [string map {\[ \\\[ \] \\\]} $name]
    }
  }
}
set block [ord::get_db_block]
set inner {}
foreach net [$block getNets] {
  if {[$net getBTermCount] == 0} {
    lappend inner $net
  }
}
escape_brackets [$block getInsts]
escape_brackets $inner

# port budgets against the built tree, then the repair that the CTS step was told to skip
set ::clock_tree_built 1
source $::env(OVERTIA_SDC_FILE)
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
check_placement -verbose
