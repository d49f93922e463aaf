// ----------------------------------------------------------------------------
// bertemp_pkg.sv    Sequencer constants for RTL and testbenches
// ----------------------------------------------------------------------------

package bertemp_pkg;

  localparam int unsigned WAKE_CYCLES    = 160;
  localparam int unsigned TIMEOUT_COUNTS = 2047;

endpackage
