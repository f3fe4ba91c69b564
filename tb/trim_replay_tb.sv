// Trim engine against a recorded macro: dumps its accesses, or replays read words from a transistor run
`timescale 1ns/1ps

module trim_replay_tb;

  localparam real PERIOD = 10.0;
  localparam real CLOCK_TO_DATA = 3.0;
  localparam int  READS = 256;
  localparam int  CYCLES = 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic       mem_cs, mem_we;
  logic [4:0] mem_addr;
  logic [7:0] mem_d;
  logic [2:0] mem_trim;
  logic [7:0] mem_q = 8'h00;
  logic       done, pass;
  logic [2:0] code;

  logic [7:0] memory [32];
  logic [7:0] played [READS];
  string      dump_path, replay_path;
  bit         replaying;
  int         dump_file;
  int         reads = 0;

  trim_engine engine (
      .clk, .rst_n, .test,
      .sys_cs(1'b0), .sys_we(1'b0), .sys_addr(5'd0), .sys_d(8'd0), .sys_trim(3'd0),
      .mem_cs, .mem_we, .mem_addr, .mem_d, .mem_trim, .mem_q,
      .done, .pass, .code);

  always #(PERIOD / 2) clk = ~clk;

  // macro: a perfect memory while dumping, the recorded words while replaying
  always @(posedge clk) begin
    if (mem_cs && mem_we) begin
      memory[mem_addr] = mem_d;
      if (!replaying) $fdisplay(dump_file, "write %0d %02h %0d", mem_addr, mem_d, mem_trim);
    end else if (mem_cs) begin
      if (replaying) begin
        if (reads >= READS) $fatal(1, "the engine reads more than %0d words", READS);
        mem_q <= #(CLOCK_TO_DATA) played[reads];
      end else begin
        $fdisplay(dump_file, "read %0d %02h %0d", mem_addr, memory[mem_addr], mem_trim);
        mem_q <= #(CLOCK_TO_DATA) memory[mem_addr];
      end
      reads++;
    end
  end

  initial begin
    if ($value$plusargs("replay=%s", replay_path)) begin
      replaying = 1'b1;
      $readmemh(replay_path, played);
    end else if ($value$plusargs("dump=%s", dump_path)) begin
      replaying = 1'b0;
      dump_file = $fopen(dump_path, "w");
      if (dump_file == 0) $fatal(1, "cannot write %s", dump_path);
    end else begin
      $fatal(1, "give +dump=PATH or +replay=PATH");
    end

    #(2.5 * PERIOD) rst_n = 1'b1;
    @(negedge clk) test = 1'b1;
    repeat (CYCLES) begin
      @(negedge clk);
      if (done) break;
    end
    if (!done) $fatal(1, "the engine did not finish in %0d cycles", CYCLES);
    $display("reads = %0d", reads);
    $display("done = %0d", done);
    $display("pass = %0d", pass);
    $display("code = %0d", code);
    if (!replaying) $fclose(dump_file);
    $finish;
  end

endmodule
