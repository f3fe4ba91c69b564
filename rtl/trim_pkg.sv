// Constants shared by the trim engine, its testbench and the macro's benches
package trim_pkg;

  // Codes backed off from the last passing code toward slower.
  localparam int unsigned GUARD = 4;

endpackage
