// Trim engine of the bowlatch macro
//
// A rising test writes the checkerboard to all 32 words, then reads every word at code 0, 1, 2
// and onward until a code reads a wrong bit or code 7 has passed, and returns the last passing
// code backed off by GUARD toward the slower codes. Writes and reads share one index, whose
// address order 0, 1, 3, 2, 4, 5, 7, 6, ... makes each word the opposite of the one before, so
// a read that never completes leaves wrong bits on mem_q. The macro samples an access at the
// edge after we launch it and its Q is compared at the edge after that.
module trim_engine
  import trim_pkg::GUARD;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       sys_cs,
    input  logic       sys_we,
    input  logic [4:0] sys_addr,
    input  logic [7:0] sys_d,
    input  logic [2:0] sys_trim,
    output logic       mem_cs,
    output logic       mem_we,
    output logic [4:0] mem_addr,
    output logic [7:0] mem_d,
    output logic [2:0] mem_trim,
    input  logic [7:0] mem_q,
    output logic       done,
    output logic       pass,
    output logic [2:0] code
);

  if (GUARD < 1 || GUARD > 7) begin : guard_check
    $error("trim_pkg::GUARD must lie between 1 and 7");
  end

  localparam int Guard = int'(GUARD);

  logic       test_seen;
  logic       writing;
  logic       reading;
  logic [4:0] index;
  logic [2:0] read_code;

  // access in the macro, compared at the next edge
  logic       check;
  logic       check_word;
  logic       check_last;
  logic [2:0] check_code;

  logic start;
  logic last_index;
  logic wrong;
  logic finish;
  int   first_failing;
  int   last_passing;
  int   guarded;

  assign start      = test && !test_seen;
  assign last_index = index == 5'd31;
  assign wrong      = check && mem_q != {8{check_word}};
  assign finish     = check && !done && (wrong || (check_last && check_code == 3'd7));

  // result, in int so that no code wraps
  always_comb begin
    first_failing = wrong ? int'(check_code) : 8;
    last_passing  = first_failing - 1;
    guarded       = last_passing - Guard;
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_seen <= 1'b0;
      writing   <= 1'b0;
      reading   <= 1'b0;
      index     <= '0;
      read_code <= '0;
    end else begin
      test_seen <= test;
      if (!test) begin
        writing <= 1'b0;
        reading <= 1'b0;
      end else if (start) begin
        writing   <= 1'b1;
        reading   <= 1'b0;
        index     <= '0;
        read_code <= '0;
      end else if (finish) begin
        reading <= 1'b0;
      end else if (writing || reading) begin
        index <= index + 5'd1;
        if (writing && last_index) begin
          writing <= 1'b0;
          reading <= 1'b1;
        end
        if (reading && last_index) begin
          read_code <= read_code + 3'd1;
          if (read_code == 3'd7) reading <= 1'b0;
        end
      end
    end
  end

  // compare pipeline
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check      <= 1'b0;
      check_word <= 1'b0;
      check_last <= 1'b0;
      check_code <= '0;
    end else begin
      check      <= test && !start && reading && !finish;
      check_word <= index[0];
      check_last <= last_index;
      check_code <= read_code;
    end
  end

  // result, held until the next trim
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done <= 1'b0;
      pass <= 1'b0;
      code <= '0;
    end else if (start) begin
      done <= 1'b0;
      pass <= 1'b0;
      code <= '0;
    end else if (test && finish) begin
      done <= 1'b1;
      pass <= last_passing >= Guard;
      code <= last_passing >= Guard ? guarded[2:0] : 3'd0;
    end
  end

  // macro pins
  assign mem_cs   = test ? writing || reading : sys_cs;
  assign mem_we   = test ? writing : sys_we;
  assign mem_addr = test ? {index[4:2], index[1], index[1] ^ index[0]} : sys_addr;
  assign mem_d    = test ? {8{index[0]}} : sys_d;
  assign mem_trim = test ? read_code : sys_trim;

endmodule
