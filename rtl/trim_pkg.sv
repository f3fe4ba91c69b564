// Constants shared by the trim engine, its testbench and the macro's benches
package trim_pkg;

  // Codes backed off from the last passing code toward slower. Kept below 4 so that
  // last + GUARD and last - GUARD never agree modulo 8 on the three-bit code.
  localparam int unsigned GUARD = 3;

endpackage
