# ----------------------------------------------------------------------------
# post_cts.tcl    Clock nets driven without a tree
# ----------------------------------------------------------------------------

# TritonCTS builds an H-tree with a root and two branch buffers even for four
# sinks. The free clock and every gated clock of the sequencer drive eight
# pins or fewer, so the buffers are taken out and each clock net is driven by
# its port or its clock gate. remove_buffers given a list of several
# instances removed every buffer of the design, so each goes on its own.
foreach buffer [get_cells clkbuf_*] {
  remove_buffers $buffer
}
