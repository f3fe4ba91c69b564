// Self-checking testbench of the trim engine against the macro's real-number model
`timescale 1ns/1ps

module trim_tb;

  import trim_pkg::GUARD;

  localparam real PERIOD = 10.0;
  localparam int  WORDS = 32;
  localparam int  CODES = 8;
  localparam int  NEVER = CODES;
  localparam int  TRIM_CYCLES = 400;
  localparam int  BISECTIONS = 40;
  localparam int  SETTLE_CYCLES = 100000;
  localparam real OFFSET_RANGE_MV = 1000.0;
  // A directed die needs this much room on each side of its offset, so that rounding in the
  // model cannot move its first failing code.
  localparam real PLACEMENT_MV = 0.05;

  // engine and its macro
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test = 1'b0;
  logic       sys_cs = 1'b0;
  logic       sys_we = 1'b0;
  logic [4:0] sys_addr = '0;
  logic [7:0] sys_d = '0;
  logic [2:0] sys_trim = '0;
  logic       mem_cs, mem_we;
  logic [4:0] mem_addr;
  logic [7:0] mem_d;
  logic [2:0] mem_trim;
  logic [7:0] mem_q;
  logic [7:0] macro_q;
  logic       done, pass;
  logic [2:0] code;

  trim_engine engine (
      .clk, .rst_n, .test, .sys_cs, .sys_we, .sys_addr, .sys_d, .sys_trim,
      .mem_cs, .mem_we, .mem_addr, .mem_d, .mem_trim, .mem_q, .done, .pass, .code);

  // A read that never completes leaves the output latch at its previous value. The read of
  // stuck_bit sampled first at stuck_code keeps the value before it, and the next read completes.
  logic [7:0] stuck_mask = '0;
  logic [7:0] stuck_q = '0;
  int         stuck_code = -1;
  int         stuck_bit = 0;
  bit         stuck_done = 1'b0;

  assign mem_q = (macro_q & ~stuck_mask) | (stuck_q & stuck_mask);

  always @(posedge clk)
    if (stuck_code >= 0 && test === 1'b1 && mem_cs === 1'b1 && mem_we === 1'b0) begin
      if (stuck_mask != '0) begin
        stuck_mask <= '0;
      end else if (!stuck_done && int'(mem_trim) == stuck_code) begin
        stuck_q <= macro_q;
        stuck_mask <= 8'b1 << stuck_bit;
        stuck_done = 1'b1;
      end
    end

  bowlatch_model macro (
      .CLK(clk), .CS(mem_cs), .WE(mem_we), .A(mem_addr), .D(mem_d), .TRIM(mem_trim), .Q(macro_q));

  // a second die with the same offsets, driven by the reference searches
  logic       reference_cs = 1'b0;
  logic       reference_we = 1'b0;
  logic [4:0] reference_addr = '0;
  logic [7:0] reference_d = '0;
  logic [2:0] reference_trim = '0;
  logic [7:0] reference_q;

  bowlatch_model reference (
      .CLK(clk), .CS(reference_cs), .WE(reference_we), .A(reference_addr), .D(reference_d),
      .TRIM(reference_trim), .Q(reference_q));

  // a third die for measuring the model's windows
  logic       probe_cs = 1'b0;
  logic       probe_we = 1'b0;
  logic [4:0] probe_addr = '0;
  logic [7:0] probe_d = '0;
  logic [2:0] probe_trim = '0;
  logic [7:0] probe_q;

  bowlatch_model probe (
      .CLK(clk), .CS(probe_cs), .WE(probe_we), .A(probe_addr), .D(probe_d), .TRIM(probe_trim), .Q(probe_q));

  always #(PERIOD / 2) clk = ~clk;

  int    failures = 0;
  int    unknown_outputs = 0;
  string case_name = "power-up";
  real   upper_mv[CODES];
  real   lower_mv[CODES];
  real   offsets_mv[8];

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s", case_name, message);
  endtask

  // A read near its amplifier's offset resolves late, and the model ignores every edge until it
  // has. Each search and trim therefore starts with all three dies idle, which is read from the
  // model's busy flag, so that the engine and the reference see the same sequence from idle.
  task automatic settle();
    int cycles;
    cycles = 0;
    while ((macro.busy || reference.busy || probe.busy) && cycles < SETTLE_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (cycles >= SETTLE_CYCLES) fail($sformatf("a model die was still busy after %0d cycles", SETTLE_CYCLES));
  endtask

  // physical map: bit i of word a in column 2i + a[0] of row a[4:1], every cell unlike its neighbours
  function automatic logic [7:0] checkerboard_word(input int address);
    logic [7:0] word;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      word[bit_index] = ((address >> 1) + 2 * bit_index + (address & 1)) % 2;
    return word;
  endfunction

  // Icarus 13 miscounts $countones of an expression, so the bits are counted here.
  function automatic int wrong_bits(input logic [7:0] read, input logic [7:0] expected);
    int count = 0;
    for (int bit_index = 0; bit_index < 8; bit_index++) count += read[bit_index] !== expected[bit_index];
    return count;
  endfunction

  // Unknown outputs

  bit watching = 1'b0;

  task automatic check_known(input string when);
    // Icarus 13 evaluates $isunknown on a concatenation wrongly, so the reduction is used.
    if (^{mem_cs, mem_we, mem_addr, mem_d, mem_trim, done, pass, code} === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN %s, %s at %0t: mem_cs %b mem_we %b mem_addr %b mem_d %b mem_trim %b done %b pass %b code %b",
               case_name, when, $time, mem_cs, mem_we, mem_addr, mem_d, mem_trim, done, pass, code);
    end
  endtask

  always @(negedge clk) if (watching) check_known("mid-cycle");

  // Sequence monitor

  bit         reads_started;
  bit [31:0]  written;
  int         write_count;
  int         read_count;
  logic [7:0] previous_read;
  bit [31:0]  read_in_code;

  task automatic clear_monitor();
    reads_started = 1'b0;
    written = '0;
    write_count = 0;
    read_count = 0;
    read_in_code = '0;
  endtask

  always @(posedge clk) begin
    if (test === 1'b1 && rst_n === 1'b1 && mem_cs === 1'b1) begin
      if (mem_we === 1'b1) begin
        if (reads_started) fail($sformatf("write to %0d after the reads began", mem_addr));
        if (mem_d !== checkerboard_word(mem_addr))
          fail($sformatf("write of %h to %0d, whose checkerboard word is %h", mem_d, mem_addr, checkerboard_word(mem_addr)));
        written[mem_addr] = 1'b1;
        write_count++;
      end else begin
        if (!reads_started && (write_count != WORDS || written != '1))
          fail($sformatf("read after %0d writes covering %0d words", write_count, $countones(written)));
        if (reads_started && checkerboard_word(mem_addr) !== ~previous_read)
          fail($sformatf("read of %0d shares a bit value with the read before it", mem_addr));
        if (mem_trim !== 3'(read_count / WORDS))
          fail($sformatf("read %0d made at code %0d", read_count, mem_trim));
        if (read_count % WORDS == 0) read_in_code = '0;
        if (read_in_code[mem_addr]) fail($sformatf("word %0d read twice at code %0d", mem_addr, mem_trim));
        read_in_code[mem_addr] = 1'b1;
        previous_read = checkerboard_word(mem_addr);
        reads_started = 1'b1;
        read_count++;
      end
    end
  end

  // Offsets, applied to both dies

  task automatic apply_offsets();
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      macro.set_offset(bit_index, offsets_mv[bit_index]);
      reference.set_offset(bit_index, offsets_mv[bit_index]);
    end
  endtask

  task automatic zero_offsets();
    for (int bit_index = 0; bit_index < 8; bit_index++) offsets_mv[bit_index] = 0.0;
  endtask

  // Reference accesses, back to back as the engine makes them. Each cycle launches an access (or
  // none) at the falling edge and returns Q at the next rising edge, which is where the engine
  // takes Q of the access launched one cycle earlier.
  task automatic reference_cycle(input logic select, input logic write, input int address, input int code,
                                 output logic [7:0] q);
    @(negedge clk);
    reference_cs = select;
    reference_we = write;
    reference_addr = 5'(address);
    reference_d = checkerboard_word(address);
    reference_trim = 3'(code);
    @(posedge clk);
    q = reference_q;
  endtask

  task automatic reference_write_all();
    logic [7:0] q;
    for (int address = WORDS - 1; address >= 0; address--) reference_cycle(1'b1, 1'b1, address, 0, q);
  endtask

  int gray_step[4] = '{0, 1, 3, 2};

  // Full search: every word at each code, each read unlike the one before it, stop at the first failing code
  task automatic reference_full_search(output int first_failing);
    logic [7:0] q, expected;
    int address, expected_code;
    bit waiting;
    first_failing = NEVER;
    waiting = 1'b0;
    settle();
    reference_write_all();
    for (int search_code = 0; search_code < CODES && first_failing == NEVER; search_code++)
      for (int group = 0; group < WORDS; group += 4)
        foreach (gray_step[step]) begin
          address = group + gray_step[step];
          reference_cycle(1'b1, 1'b0, address, search_code, q);
          if (waiting && q !== expected && first_failing == NEVER) first_failing = expected_code;
          expected = checkerboard_word(address);
          expected_code = search_code;
          waiting = 1'b1;
        end
    reference_cycle(1'b0, 1'b0, 0, 0, q);
    if (q !== expected && first_failing == NEVER) first_failing = expected_code;
  endtask

  // Short search of the trim bench: the far row's two words at every code
  task automatic reference_short_search(output int first_failing);
    int ONE = 30;
    int ZERO = 31;
    logic [7:0] q, expected;
    int errors[CODES];
    int expected_code;
    if (checkerboard_word(ONE) != 8'hFF || checkerboard_word(ZERO) != 8'h00)
      fail("the far row's words are not all ones and all zeros");
    settle();
    reference_cycle(1'b1, 1'b1, ONE, 0, q);
    reference_cycle(1'b1, 1'b1, ZERO, 0, q);
    foreach (errors[index]) errors[index] = 0;
    for (int read = 0; read <= 2 * CODES; read++) begin
      if (read < 2 * CODES) reference_cycle(1'b1, 1'b0, read % 2 ? ZERO : ONE, read / 2, q);
      else reference_cycle(1'b0, 1'b0, 0, 0, q);
      if (read > 0) errors[expected_code] += wrong_bits(q, expected);
      expected = checkerboard_word(read % 2 ? ZERO : ONE);
      expected_code = read / 2;
    end
    first_failing = NEVER;
    for (int search_code = CODES - 1; search_code >= 0; search_code--)
      if (errors[search_code] != 0) first_failing = search_code;
  endtask

  // Each code's window of offsets that read both values, found by bisecting bit 0's offset on a
  // die of its own: a stored 1 reads while the offset is below upper_mv, a stored 0 while it is at
  // or above lower_mv. Each trial reads the opposite value at code 0 first, with idle cycles
  // around, so a read near its offset that resolves late reaches neither the reference nor the
  // engine's die.
  task automatic probe_cycle(input logic select, input logic write, input int address, input int code,
                             output logic [7:0] q);
    @(negedge clk);
    probe_cs = select;
    probe_we = write;
    probe_addr = 5'(address);
    probe_d = checkerboard_word(address);
    probe_trim = 3'(code);
    @(posedge clk);
    q = probe_q;
  endtask

  task automatic probe_read(input int address, input int code, output logic [7:0] q);
    settle();
    probe_cycle(1'b1, 1'b0, address, code, q);
    probe_cycle(1'b0, 1'b0, 0, 0, q);
  endtask

  task automatic bisect(input int stored, input int search_code, output real threshold);
    logic [7:0] q, wanted, previous;
    real low, high, middle;
    int address, previous_address;
    address = stored ? 1 : 0;
    previous_address = stored ? 0 : 1;
    wanted = checkerboard_word(address);
    previous = checkerboard_word(previous_address);
    low = -OFFSET_RANGE_MV;
    high = OFFSET_RANGE_MV;
    for (int step = 0; step < BISECTIONS; step++) begin
      middle = (low + high) / 2.0;
      probe.set_offset(0, 0.0);
      probe_read(previous_address, 0, q);
      if (q[0] !== previous[0]) fail("a word does not read back at code 0 with no offset");
      probe.set_offset(0, middle);
      probe_read(address, search_code, q);
      if ((q[0] === wanted[0]) == (stored == 1)) low = middle;
      else high = middle;
    end
    threshold = (low + high) / 2.0;
    if (high - low > 1e-3 || threshold <= -OFFSET_RANGE_MV + 1.0 || threshold >= OFFSET_RANGE_MV - 1.0)
      fail($sformatf("no threshold found for a stored %0d at code %0d", stored, search_code));
  endtask

  task automatic measure_windows();
    real upper, lower;
    logic [7:0] q;
    for (int bit_index = 0; bit_index < 8; bit_index++) probe.set_offset(bit_index, 0.0);
    for (int address = 0; address < 2; address++) probe_cycle(1'b1, 1'b1, address, 0, q);
    for (int search_code = 0; search_code < CODES; search_code++) begin
      // Icarus 13 loses an output bound to an array element, so the bisection returns to locals.
      bisect(1, search_code, upper);
      bisect(0, search_code, lower);
      upper_mv[search_code] = upper;
      lower_mv[search_code] = lower;
    end
    $display("model window by code, stored 1 reads below (mV): %.2f %.2f %.2f %.2f %.2f %.2f %.2f %.2f",
             upper_mv[0], upper_mv[1], upper_mv[2], upper_mv[3], upper_mv[4], upper_mv[5], upper_mv[6], upper_mv[7]);
    $display("model window by code, stored 0 reads from (mV): %.2f %.2f %.2f %.2f %.2f %.2f %.2f %.2f",
             lower_mv[0], lower_mv[1], lower_mv[2], lower_mv[3], lower_mv[4], lower_mv[5], lower_mv[6], lower_mv[7]);
  endtask

  // Engine trim

  task automatic engine_trim(output logic trim_done, output logic trim_pass, output logic [2:0] trim_code);
    int cycles;
    settle();
    clear_monitor();
    @(negedge clk) test = 1'b1;
    @(posedge clk);
    @(negedge clk);
    if (done !== 1'b0) fail("done is still high after the trim started");
    cycles = 0;
    while (done !== 1'b1 && cycles < TRIM_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    trim_done = done;
    trim_pass = pass;
    trim_code = code;
    if (done !== 1'b1) fail($sformatf("done did not rise in %0d cycles", TRIM_CYCLES));

    // held with test high, then with test low
    repeat (3) @(negedge clk);
    if ({done, pass, code} !== {trim_done, trim_pass, trim_code}) fail("the result changed while test stayed high");
    if (mem_cs !== 1'b0) fail("the engine still accesses the macro after done");
    test = 1'b0;
    pass_through(4);
    if ({done, pass, code} !== {trim_done, trim_pass, trim_code}) fail("the result changed after test fell");
  endtask

  task automatic pass_through(input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      // writes only, so that a passed-through read cannot leave the macro busy
      {sys_cs, sys_we, sys_addr, sys_d, sys_trim} = 19'($urandom);
      if (sys_cs) sys_we = 1'b1;
      #1;
      if ({mem_cs, mem_we, mem_addr, mem_d, mem_trim} !== {sys_cs, sys_we, sys_addr, sys_d, sys_trim})
        fail("with test low the macro's pins differ from the system's");
    end
    @(negedge clk) {sys_cs, sys_we, sys_addr, sys_d, sys_trim} = '0;
  endtask

  // One die: the engine's result against the hand-known one (when given), the reference full
  // search and the short search

  task automatic run_die(input string name, input int known_first_failing);
    int full_first, short_first, expected_last;
    logic expected_pass, short_pass;
    logic [2:0] expected_code, short_code;
    logic trim_done, trim_pass;
    logic [2:0] trim_code;

    case_name = name;
    apply_offsets();
    reference_full_search(full_first);
    reference_short_search(short_first);
    if (known_first_failing >= 0 && full_first != known_first_failing)
      fail($sformatf("the reference search fails first at %0d, the die was placed to fail at %0d",
                     full_first, known_first_failing));
    engine_trim(trim_done, trim_pass, trim_code);

    expected_last = full_first - 1;
    expected_pass = expected_last >= int'(GUARD);
    expected_code = expected_pass ? 3'(expected_last - int'(GUARD)) : 3'd0;
    if (trim_pass !== expected_pass || trim_code !== expected_code)
      fail($sformatf("engine gives pass %b code %0d, the full search pass %b code %0d (first failing code %0d)",
                     trim_pass, trim_code, expected_pass, expected_code, full_first));
    if (short_first != full_first)
      fail($sformatf("the short search fails first at %0d, the full search at %0d", short_first, full_first));
    short_pass = short_first - 1 >= int'(GUARD);
    short_code = short_pass ? 3'(short_first - 1 - int'(GUARD)) : 3'd0;
    if (short_pass !== trim_pass || short_code !== trim_code)
      fail($sformatf("the short search gives pass %b code %0d, the engine pass %b code %0d",
                     short_pass, short_code, trim_pass, trim_code));
    if (full_first == NEVER ? read_count != CODES * WORDS
                            : read_count <= full_first * WORDS || read_count > (full_first + 1) * WORDS + 2)
      fail($sformatf("the engine made %0d reads for a die that first fails at %0d", read_count, full_first));
    $display("%s: first failing code %0d, pass %b, code %0d", name, full_first, trim_pass, trim_code);
  endtask

  // A die whose first failure is at first_failing: one bit whose offset lies inside the windows
  // of the codes before it and beyond that code's own, on the side that reads a stored 1
  // wrong (positive) or a stored 0 wrong (negative), and every other bit without offset. A die
  // that never fails has no offset, and every window must hold zero.
  task automatic place(input int first_failing, input bit negative, output bit placeable, output real offset);
    real inner_low, inner_high, low, high;
    int last;
    inner_low = -OFFSET_RANGE_MV;
    inner_high = OFFSET_RANGE_MV;
    last = first_failing == NEVER ? CODES : first_failing;
    for (int earlier = 0; earlier < last; earlier++) begin
      if (lower_mv[earlier] > inner_low) inner_low = lower_mv[earlier];
      if (upper_mv[earlier] < inner_high) inner_high = upper_mv[earlier];
    end
    offset = 0.0;
    placeable = inner_low <= -PLACEMENT_MV && inner_high >= PLACEMENT_MV;
    if (first_failing == NEVER) return;
    if (negative) begin
      high = lower_mv[first_failing] < inner_high ? lower_mv[first_failing] : inner_high;
      low = first_failing == 0 ? high - 20.0 : inner_low;
    end else begin
      low = upper_mv[first_failing] > inner_low ? upper_mv[first_failing] : inner_low;
      high = first_failing == 0 ? low + 20.0 : inner_high;
    end
    offset = (low + high) / 2.0;
    placeable = placeable && high - low >= 2.0 * PLACEMENT_MV;
  endtask

  // The side asked for is tried first, then the other one.
  task automatic directed_die(input string name, input int first_failing, input int bit_index, input bit negative);
    real offset;
    bit placeable;
    case_name = name;
    zero_offsets();
    place(first_failing, negative, placeable, offset);
    if (!placeable && first_failing != NEVER) place(first_failing, !negative, placeable, offset);
    if (!placeable) begin
      fail($sformatf("no die of this model fails first at code %0d", first_failing));
      return;
    end
    offsets_mv[bit_index] = offset;
    run_die($sformatf("%s (bit %0d at %.2f mV)", name, bit_index, offset), first_failing);
  endtask

  // A die whose amplifiers all read right but whose first read at first_failing does not complete
  // in one bit. Each read is unlike the one before, so the engine must fail that code.
  task automatic stuck_die(input string name, input int first_failing, input int bit_index);
    logic trim_done, trim_pass;
    logic [2:0] trim_code;
    int expected_last;
    case_name = name;
    zero_offsets();
    apply_offsets();
    stuck_bit = bit_index;
    stuck_code = first_failing;
    stuck_done = 1'b0;
    engine_trim(trim_done, trim_pass, trim_code);
    if (!stuck_done) fail("the stuck read was never made");
    stuck_code = -1;
    expected_last = first_failing - 1;
    if (trim_pass !== (expected_last >= int'(GUARD))
        || trim_code !== (expected_last >= int'(GUARD) ? 3'(expected_last - int'(GUARD)) : 3'd0))
      fail($sformatf("engine gives pass %b code %0d for a read stuck at code %0d", trim_pass, trim_code, first_failing));
    if (read_count <= first_failing * WORDS || read_count > first_failing * WORDS + 3)
      fail($sformatf("the engine made %0d reads for a read stuck at code %0d", read_count, first_failing));
    $display("%s: first failing code %0d, pass %b, code %0d", name, first_failing, trim_pass, trim_code);
  endtask

  // Reset: asynchronous, before any clock edge and in the middle of a trim

  task automatic reset_in_trim();
    logic trim_done, trim_pass;
    logic [2:0] trim_code;
    int full_first, expected_last, cycles;

    case_name = "reset during a trim";
    zero_offsets();
    apply_offsets();
    reference_full_search(full_first);
    settle();
    clear_monitor();
    @(negedge clk) test = 1'b1;
    repeat (100) @(negedge clk);
    #1.3 rst_n = 1'b0;
    #0.5 check_known("during reset");
    if (done !== 1'b0 || pass !== 1'b0 || code !== 3'd0 || mem_cs !== 1'b0)
      fail("reset did not clear the result and stop the accesses");
    repeat (2) @(posedge clk);
    #2.2 rst_n = 1'b1;

    // test is still high, so the trim starts again
    clear_monitor();
    cycles = 0;
    while (done !== 1'b1 && cycles < TRIM_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    trim_done = done;
    trim_pass = pass;
    trim_code = code;
    expected_last = full_first - 1;
    if (trim_done !== 1'b1) fail("the trim after reset did not finish");
    else if (trim_pass !== (expected_last >= int'(GUARD))
             || (trim_pass === 1'b1 && int'(trim_code) != expected_last - int'(GUARD)))
      fail($sformatf("the trim after reset gives pass %b code %0d for a die that first fails at %0d",
                     trim_pass, trim_code, full_first));
    @(negedge clk) test = 1'b0;
    $display("%s: first failing code %0d, pass %b, code %0d", case_name, full_first, trim_pass, trim_code);
  endtask

  // test falling in the middle of a trim hands the pins back at once and leaves done low
  task automatic test_dropped_in_trim();
    case_name = "test falls during a trim";
    settle();
    clear_monitor();
    @(negedge clk) test = 1'b1;
    repeat (60) @(negedge clk);
    test = 1'b0;
    pass_through(4);
    if (done !== 1'b0) fail("done rose for a trim that test ended");
    run_die("trim after test fell", -1);
  endtask

  // Random dies, each bit's offset drawn from the model's sigma

  task automatic random_dies(input int count, input int seed);
    int draw_seed;
    draw_seed = seed;
    for (int die = 0; die < count; die++) begin
      for (int bit_index = 0; bit_index < 8; bit_index++)
        offsets_mv[bit_index] = macro.offset_sigma_mv * real'($dist_normal(draw_seed, 0, 1000000)) / 1.0e6;
      run_die($sformatf("random die %0d (seed %0d)", die, seed), -1);
    end
  endtask

  int dies;
  int seed;
  bit never_fails;
  bit placeable;
  real offset;

  initial begin
    if (!$value$plusargs("dies=%d", dies)) dies = 100;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    never_fails = $test$plusargs("never_fails");

    // reset before any clock edge
    #1 rst_n = 1'b0;
    #1 check_known("after reset, before any clock edge");
    if (done !== 1'b0 || pass !== 1'b0 || code !== 3'd0) fail("reset did not clear the result");
    watching = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    case_name = "pass-through";
    pass_through(20);

    case_name = "window measurement";
    measure_windows();

    // The guard's edges are required at every parameter point; the other codes run where the
    // model's windows let a single offset place them.
    directed_die("fails at code 0", 0, 3, 1'b0);
    directed_die("fails at code 0, negative offset", 0, 6, 1'b1);
    if (GUARD > 1) directed_die("first failure below the guard", int'(GUARD) - 1, 5, 1'b1);
    directed_die("first failure at the guard", int'(GUARD), 2, 1'b0);
    directed_die("first failure one above the guard", int'(GUARD) + 1, 7, 1'b1);
    for (int first_failing = int'(GUARD) + 2; first_failing < CODES; first_failing++) begin
      place(first_failing, 1'b0, placeable, offset);
      if (!placeable) place(first_failing, 1'b1, placeable, offset);
      if (placeable)
        directed_die($sformatf("first failure at code %0d", first_failing), first_failing, first_failing, 1'b0);
      else
        $display("note: no die of this model fails first at code %0d, so that case is not run here", first_failing);
    end
    // A stuck read needs no offset, so it also runs where the splits leave no room.
    stuck_die("read stuck at code 1", 1, 4);
    stuck_die("read stuck one above the guard", int'(GUARD) + 1, 1);
    place(NEVER, 1'b0, placeable, offset);
    if (never_fails || placeable) directed_die("never fails", NEVER, 0, 1'b0);
    else $display("note: no die of this model passes every code, so that case is not run here");

    reset_in_trim();
    test_dropped_in_trim();
    random_dies(dies, seed);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
