`timescale 1ns/1ps

// Timed real-number model of the bowlatch macro, with every figure from a generated parameter
// file. A read raises the wordline clock_to_wordline after CLK and senses at the code's
// wordline-to-sense delay, when the split is the bitline slew times that delay less the code's
// lag (the data lines trail the wordline, since the read gates open late). Each amplifier
// decides on the split, plus the part of DL - DLB that does not follow the data, against its
// own offset, and its bit of Q moves later the closer the two are.
module bowlatch_model (
    input  logic       CLK,
    input  logic       CS,
    input  logic       WE,
    input  logic [4:0] A,
    input  logic [7:0] D,
    input  logic [2:0] TRIM,
    output logic [7:0] Q
);

  // parameters, all from the +params file
  real clock_to_wordline_ns;
  real slew_mv_per_ns;
  real lag_ns[8];
  real common_mv[8];
  real wordline_to_sense_ns[8];
  real sense_to_q_ns;
  real resolve_mv_ns;
  real offset_nominal_mv;
  real offset_sigma_mv;
  real offset_mv[8];

  logic [7:0] memory[32];
  logic wordline = 1'b0;
  logic sense_enable = 1'b0;
  logic busy = 1'b0;
  real split_mv = 0.0;

  // parameter file
  localparam int NAMED = 6;
  localparam int COUNT = NAMED + 32;
  string parameter_path;
  string parameter_names[COUNT];
  bit found[COUNT];

  function automatic real split_at_sense(input int code);
    return slew_mv_per_ns * (wordline_to_sense_ns[code] - lag_ns[code]);
  endfunction

  // DL - DLB at sense enable
  function automatic real input_mv(input logic stored, input real split, input real common);
    return (stored ? split : -split) + common;
  endfunction

  // The latch must move a fixed charge with a current that follows the input's margin over the
  // offset, so a read near the offset resolves late.
  function automatic real resolve_ns(input real margin_mv);
    return sense_to_q_ns + resolve_mv_ns / margin_mv;
  endfunction

  task automatic set_offset(input int bit_index, input real millivolts);
    if (bit_index < 0 || bit_index > 7) $fatal(1, "set_offset: bit %0d does not exist", bit_index);
    offset_mv[bit_index] = millivolts;
  endtask

  task automatic name_parameters();
    parameter_names[0] = "clock_to_wordline_ns";
    parameter_names[1] = "slew_mv_per_ns";
    parameter_names[2] = "sense_to_q_ns";
    parameter_names[3] = "offset_nominal_mv";
    parameter_names[4] = "offset_sigma_mv";
    parameter_names[5] = "resolve_mv_ns";
    for (int code = 0; code < 8; code++) begin
      parameter_names[NAMED + code] = $sformatf("wordline_to_sense%0d_ns", code);
      parameter_names[NAMED + 8 + code] = $sformatf("lag%0d_ns", code);
      parameter_names[NAMED + 16 + code] = $sformatf("common%0d_mv", code);
    end
    for (int index = 0; index < 8; index++)
      parameter_names[NAMED + 24 + index] = $sformatf("offset%0d_mv", index);
  endtask

  task automatic store(input string name, input real value, input int line_number);
    int index;
    index = -1;
    for (int candidate = 0; candidate < COUNT; candidate++)
      if (parameter_names[candidate] == name) index = candidate;
    if (index < 0) $fatal(1, "%s:%0d: unknown parameter %s", parameter_path, line_number, name);
    if (found[index]) $fatal(1, "%s:%0d: %s is given twice", parameter_path, line_number, name);
    found[index] = 1'b1;
    case (index)
      0: clock_to_wordline_ns = value;
      1: slew_mv_per_ns = value;
      2: sense_to_q_ns = value;
      3: offset_nominal_mv = value;
      4: offset_sigma_mv = value;
      5: resolve_mv_ns = value;
      default:
        if (index < NAMED + 8) wordline_to_sense_ns[index - NAMED] = value;
        else if (index < NAMED + 16) lag_ns[index - NAMED - 8] = value;
        else if (index < NAMED + 24) common_mv[index - NAMED - 16] = value;
        else offset_mv[index - NAMED - 24] = value;
    endcase
  endtask

  task automatic load_parameters();
    int file, line_number, count, cut;
    string line, name, extra;
    real value;

    name_parameters();
    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "bowlatch_model: no +params=PATH given");
    file = $fopen(parameter_path, "r");
    if (file == 0) $fatal(1, "bowlatch_model: cannot open %s", parameter_path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      cut = line.len();
      for (int position = line.len() - 1; position >= 0; position--)
        if (line[position] == "#") cut = position;
      if (cut == 0) continue;
      line = line.substr(0, cut - 1);
      name = "";
      extra = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name == "") continue;
      if (count != 2)
        $fatal(1, "%s:%0d: expected 'name value', got '%s'", parameter_path, line_number, line);
      store(name, value, line_number);
    end
    $fclose(file);

    for (int index = 0; index < COUNT; index++)
      if (!found[index]) $fatal(1, "%s: parameter %s is missing", parameter_path, parameter_names[index]);
    for (int code = 0; code < 8; code++)
      if (clock_to_wordline_ns + wordline_to_sense_ns[code] <= 0.0)
        $fatal(1, "%s: code %0d senses before the clock edge", parameter_path, code);
  endtask

  initial load_parameters();

  // One read, timed from its clock edge. The sense time is taken from the edge rather than from
  // the wordline, because the replica's lead can bring a fast code's sense enable before the
  // wordline's rise (a negative wordline-to-sense delay and a negative split).
  task automatic read(input logic [4:0] address, input logic [2:0] code);
    logic [7:0] word;
    logic [7:0] sensed;
    logic [7:0] pending;
    real resolved_ns[8];
    real sense_time_ns;
    real input_now;
    realtime sensed_at;
    real now_ns;
    int next;

    sense_time_ns = clock_to_wordline_ns + wordline_to_sense_ns[code];
    fork
      begin
        #(clock_to_wordline_ns);
        wordline = 1'b1;
      end
      begin
        #(sense_time_ns);
        sense_enable = 1'b1;
        sensed_at = $realtime;
        word = memory[address];
        split_mv = split_at_sense(code);
        for (int index = 0; index < 8; index++) begin
          input_now = input_mv(word[index], split_mv, common_mv[code]);
          sensed[index] = input_now > offset_mv[index];
          // an unknown cell or an exact balance never resolves to a value
          if (word[index] === 1'bx || input_now == offset_mv[index]) begin
            sensed[index] = 1'bx;
            resolved_ns[index] = sense_to_q_ns;
          end else begin
            resolved_ns[index] = resolve_ns(input_now > offset_mv[index] ? input_now - offset_mv[index]
                                                                         : offset_mv[index] - input_now);
          end
        end
      end
    join
    wordline = 1'b0;

    // Q bit by bit, in the order the amplifiers resolve
    pending = 8'hff;
    now_ns = $realtime - sensed_at;
    for (int step = 0; step < 8; step++) begin
      next = -1;
      for (int index = 0; index < 8; index++)
        if (pending[index] && (next < 0 || resolved_ns[index] < resolved_ns[next])) next = index;
      if (resolved_ns[next] > now_ns) begin
        #(resolved_ns[next] - now_ns);
        now_ns = resolved_ns[next];
      end
      Q[next] = sensed[next];
      pending[next] = 1'b0;
    end
    sense_enable = 1'b0;
    busy = 1'b0;
  endtask

  // Accesses. A read keeps the macro busy until its last bit has resolved, and an edge that comes
  // while it is busy is ignored whole, as the macro's gated register clocks ignore it.
  always @(posedge CLK) begin
    if (!busy) begin
      if (CS === 1'b1) begin
        if (WE === 1'b1) begin
          if (^A === 1'bx) $display("%t bowlatch_model: write to an unknown address", $realtime);
          else memory[A] = D;
        end else if (WE === 1'b0 && ^A !== 1'bx && ^TRIM !== 1'bx) begin
          busy = 1'b1;
          fork
            read(A, TRIM);
          join_none
        end else begin
          Q = 'x;
        end
      end else if (CS !== 1'b0) begin
        Q = 'x;
      end
    end
  end

endmodule
